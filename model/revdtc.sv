// revdtc: real-number model of the regulator, for Icarus Verilog (iverilog -g2012).
//
// The loop, as the transistors run it (README; architecture, "Model"):
//
//   pre:  dVM = VINN - VINP = K_PRE (VOUT - VREF - V_OS), through the stage's own pole
//   VDTC: at each CLK rise it takes dVM and gives one pulse of T = K_VDTC |dVM|, from the first
//         crossing (t_first after the rise) to the second, at most T_sat = t_eval - t_first;
//         dVM < 0 gives UP (the pump sinks i_up from VG), dVM > 0 gives DN (it sources i_dn);
//         both pumps then run t_overlap past the second crossing
//   VG:   (C_gate(VSG) + Cc) dVG/dt - Cc dVOUT/dt - C_gate dVIN/dt = i_cp
//   VOUT: (c_load + Cc) dVOUT/dt - Cc dVG/dt = i_pass(VSG, VSD) - i_load
//
// with VSG = VIN - VG and VSD = VIN - VOUT. i_pass is the large-signal table of the pass cell,
// bilinear in VSG and VSD, and C_gate is linear in VSG between the table's points: never a
// local gm. The pump's charge is integrated over the exact part of each time step in which a
// pump is on, so that a pulse of any width delivers Q = I T.
//
// Parameters: one text file (`key value...` a line, `#` starts a comment; the keys are in
// key_name below), named by the plusarg +params=FILE or else by the parameter PARAMS. A
// missing, repeated or unknown key, or a value that is not a number, stops the run with a
// message that names the key.
//
// Time step: DT_NS, 0.5 ns, fixed. Nothing in the loop needs a finer one:
// - the pump's charge is exact whatever the pulse width, so the step does not round pulses (a
//   first plan lost its phase margin to 1 ns steps that did);
// - a clock rise is taken at its own time: dVM is interpolated to it within the step;
// - the fastest pole is the output pole at 20 mA, c_load / (gm_pass Cc / (Cc + C_gate)), 2 ns
//   on the pass cell's table at tt; the two node equations are integrated by the trapezoidal
//   rule (the pass current at the step's midpoint, from the table's own slopes across the step),
//   which is stable at any step and at a quarter of that time constant follows its decay to
//   0.2 % a step;
// - the preprocessing stage's pole is integrated exactly over each step.
// Against a 0.1 ns step, the 0.5 ns step moved the undershoot of a stand-in table by at most
// 0.24 mV over the eight phases, and the test loop's margin moved 0.02 deg from a 0.25 ns step
// (runs of 2026-12-22); the model's tests repeat the undershoot comparison at one phase. A step
// costs 20-40 us in Icarus, so 0.5 ns keeps a phase-margin run near 10 s, five times shorter
// than 0.1 ns would.
//
// Outside the parameter file, and so outside what the model claims:
// - IBIAS only enables the core: below half of the nominal 1 uA the VDTC gives no pulse and the
//   pump is off (VG keeps its charge). The parameters hold at the nominal bias.
// - The pump's current falls linearly to zero over the last 50 mV to its own rail (VG at VSS for
//   the sink, at VIN for the source), since no pump drives VG past its rail. The block's pump
//   keeps 77-94 % of its current 150 mV from either rail; the model keeps all of it there.
// - The pass table is used at whatever VIN the bench drives; the other parameters hold at the
//   file's vin and vref (a VREF more than 50 mV from the file's vref is reported once). The
//   core is taken to be running: a start-up from a VIN ramp is outside the model.
//
// Test access (benches only; zero in use): a series sine source of inj_amp volts at inj_hz
// between VOUT and the input that the preprocessing stage senses, for Middlebrook's injection.
//
// Start: VG = VIN and VOUT = 0 at the first step (cold start), unless a bench calls
// preset(vg, vout) (vg_at_load gives the gate voltage for a load current). The preprocessing
// stage starts settled at the VOUT of the first step, and again after each preset.
`timescale 1ns / 1ps

module revdtc #(
    parameter string PARAMS = "model/params/tt.txt",
    parameter real DT_NS = 0.5
) (
    input  real  VIN,    // supply, V
    input  real  VREF,   // set point, V
    input  logic CLK,    // 10 MHz clock: high evaluates, low resets the VDTC
    input  real  IBIAS,  // bias reference, A (1 uA nominal)
    input  real  ILOAD,  // the domain's load current out of VOUT, A
    output real  VOUT    // regulated output, V
);

    localparam real PI = 3.14159265358979323846;
    localparam real IBIAS_NOM = 1.0e-6;     // README, ports: 1 uA into the cell
    localparam real V_COMPLY = 0.05;        // the pump's current falls to zero over its last 50 mV
    localparam int NMAX = 256;              // largest VSG or VSD grid the model holds

    // ---- parameters from the file (SI units) ------------------------------------------------
    string corner;
    real   p_vin, p_vref, fs, t_eval, k_pre, pre_pole_hz, k_vdtc, v_os;
    real   t_first, t_overlap, i_up, i_dn, cc, c_load;
    int    n_vsg, n_vsd;                    // grid sizes N and M
    real   vsg_grid[0:NMAX-1];              // VSG grid, increasing
    real   vsd_grid[0:NMAX-1];              // VSD grid, increasing
    real   ipass_tab[0:NMAX*NMAX-1];        // I(vsg_grid[i], vsd_grid[j]) at [i*M + j]
    real   cgate_tab[0:NMAX-1];             // C_gate at vsg_grid[i]
    real   t_sat;                           // T_sat = t_eval - t_first
    string params_file;
    bit    ready = 0;                       // set once the file is read

    // ---- state ------------------------------------------------------------------------------
    real vg, vout;          // the two nodes, V
    real vm;                // preprocessing stage output, VINN - VINP, V
    real v_x;               // what the preprocessing stage senses: VOUT + the test injection
    real vin_prev;          // VIN at the previous step, for C_gate's share of dVIN
    real a_pre;             // exp(-2 pi pre_pole_hz dt): the stage's pole over one step
    real dt;                // DT_NS in s
    bit  started = 0, preset_done = 0, vref_noted = 0;
    int  iv = 0, iu = 0;    // the table cell that the last look-up used (VSG, VSD)
    real i_pass, c_gate;    // the pass cell at the last step, for benches that probe it
    real tab_di_dvsg, tab_di_dvsd;           // slopes of the last look-up's bilinear patch

    // the clock: a rise is taken by the next step, at its own time
    bit  rise_pending = 0;
    real t_rise = 0.0;

    // pulses of the current clock cycle, absolute times in s; off is an empty interval
    real up_on = 0.0, up_off = 0.0, dn_on = 0.0, dn_off = 0.0;
    real pulses_from = 0.0, pulses_to = 0.0;   // the cycle's evaluation: first crossing to CLK fall
    real q_cycle_up = 0.0, q_cycle_dn = 0.0;   // charge each pump delivered, this cycle
    real q_up_last = 0.0, q_dn_last = 0.0;     // the same, for the last whole cycle
    real dvm_sampled = 0.0, t_pulse = 0.0;     // what the last CLK rise saw and gave
    int  cycles = 0;                           // clock rises taken

    // test access: Middlebrook's series injection (zero in use)
    real inj_amp = 0.0, inj_hz = 0.0, inj_t0 = 0.0;

    // ================================ parameter file ===========================================

    localparam int NKEYS = 19;
    string key_name[NKEYS] = '{"corner", "vin", "vref", "fs", "t_eval", "k_pre", "pre_pole_hz",
                               "k_vdtc", "v_os", "t_first", "t_overlap", "i_up", "i_dn", "cc",
                               "c_load", "vsg", "vsd", "ipass", "cgate"};
    string key_value[NKEYS];   // the rest of the key's line
    int    key_line[NKEYS];    // its line number, 0 while missing
    string tok[$];             // tokens of the string last split
    real   vals[];             // numbers of the key last read

    function automatic bit blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;     // blank, tab, CR, LF
    endfunction

    // splits s at blanks into tok
    task automatic split(input string s);
        int i = 0, j, n = s.len();
        tok.delete();
        while (i < n) begin
            while (i < n && blank(s[i])) i++;
            j = i;
            while (j < n && !blank(s[j])) j++;
            if (j > i) tok.push_back(s.substr(i, j - 1));
            i = j;
        end
    endtask

    // a decimal number: [+-] digits [. digits] [e [+-] digits], with a digit before any e
    function automatic bit is_number(input string s);
        int i = 0, n = s.len(), digits = 0;
        if (n == 0) return 0;
        if (s[i] == "+" || s[i] == "-") i++;
        while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        if (i < n && s[i] == ".") begin
            i++;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < n && (s[i] == "e" || s[i] == "E")) begin
            i++;
            if (i < n && (s[i] == "+" || s[i] == "-")) i++;
            digits = 0;
            while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == n;
    endfunction

    function automatic int key_index(input string k);
        for (int i = 0; i < NKEYS; i++) if (key_name[i] == k) return i;
        return -1;
    endfunction

    task automatic bad(input int k, input string why);
        $fatal(1, "revdtc: parameter file %s, key %s (line %0d): %s",
               params_file, key_name[k], key_line[k], why);
    endtask

    // the key's values, each checked to be a number, into vals
    task automatic numbers(input int k);
        split(key_value[k]);
        if (tok.size() == 0) bad(k, "no value");
        vals = new[tok.size()];
        foreach (tok[i]) begin
            if (!is_number(tok[i])) bad(k, $sformatf("'%s' is not a number", tok[i]));
            vals[i] = tok[i].atoreal();
        end
    endtask

    task automatic scalar(input int k, output real r);
        numbers(k);
        if (vals.size() != 1) bad(k, $sformatf("%0d values where one is expected", vals.size()));
        r = vals[0];
    endtask

    task automatic positive(input int k, input real r);
        if (!(r > 0.0)) bad(k, $sformatf("%g must be positive", r));
    endtask

    // "N v1 ... vN", increasing, into vals[1..N]; returns N
    task automatic grid(input int k, output int n);
        numbers(k);
        if (vals[0] < 2 || vals[0] > NMAX || vals[0] != $floor(vals[0]))
            bad(k, $sformatf("count %s is not a whole number from 2 to %0d", tok[0], NMAX));
        n = int'(vals[0]);
        if (vals.size() != n + 1) bad(k, $sformatf("count %0d but %0d values", n, vals.size() - 1));
        for (int i = 2; i <= n; i++) if (vals[i] <= vals[i - 1]) bad(k, "the grid is not increasing");
    endtask

    task automatic count(input int k, input int n);
        numbers(k);
        if (vals.size() != n) bad(k, $sformatf("%0d values where %0d are expected", vals.size(), n));
    endtask

    task automatic read_params(input string fname);
        int fd, lineno, k, hash, i0, i1;
        string line, key;
        params_file = fname;
        foreach (key_line[i]) key_line[i] = 0;
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "revdtc: cannot open the parameter file %s", fname);
        lineno = 0;
        while ($fgets(line, fd)) begin
            lineno++;
            hash = -1;                                  // '#' starts a comment
            for (int i = 0; i < line.len() && hash < 0; i++) if (line[i] == "#") hash = i;
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);
            i0 = 0;                                     // the key: the first word
            while (i0 < line.len() && blank(line[i0])) i0++;
            if (i0 == line.len()) continue;
            i1 = i0;
            while (i1 < line.len() && !blank(line[i1])) i1++;
            key = line.substr(i0, i1 - 1);
            k = key_index(key);
            if (k < 0) $fatal(1, "revdtc: parameter file %s, line %0d: unknown key %s", fname, lineno, key);
            if (key_line[k] != 0)
                $fatal(1, "revdtc: parameter file %s, line %0d: key %s repeated (first on line %0d)",
                       fname, lineno, key, key_line[k]);
            key_line[k] = lineno;
            key_value[k] = "";
            if (i1 < line.len()) key_value[k] = line.substr(i1, line.len() - 1);
        end
        $fclose(fd);
        for (int i = 0; i < NKEYS; i++)
            if (key_line[i] == 0) $fatal(1, "revdtc: parameter file %s: key %s is missing", fname, key_name[i]);

        split(key_value[0]);                            // corner: one word
        if (tok.size() != 1) bad(0, "one word expected");
        corner = tok[0];
        scalar(1, p_vin);       positive(1, p_vin);
        scalar(2, p_vref);      positive(2, p_vref);
        scalar(3, fs);          positive(3, fs);
        scalar(4, t_eval);      positive(4, t_eval);
        if (t_eval >= 1.0 / fs) bad(4, "the evaluation must be shorter than the clock period");
        scalar(5, k_pre);       positive(5, k_pre);
        scalar(6, pre_pole_hz); positive(6, pre_pole_hz);
        scalar(7, k_vdtc);      positive(7, k_vdtc);
        scalar(8, v_os);
        scalar(9, t_first);
        if (t_first < 0.0 || t_first >= t_eval) bad(9, "must lie within the evaluation, 0 <= t_first < t_eval");
        scalar(10, t_overlap);
        if (t_overlap < 0.0) bad(10, "must not be negative");
        scalar(11, i_up);       positive(11, i_up);
        scalar(12, i_dn);       positive(12, i_dn);
        scalar(13, cc);         positive(13, cc);
        scalar(14, c_load);     positive(14, c_load);
        grid(15, n_vsg);
        for (int i = 0; i < n_vsg; i++) vsg_grid[i] = vals[i + 1];
        grid(16, n_vsd);
        for (int i = 0; i < n_vsd; i++) vsd_grid[i] = vals[i + 1];
        count(17, n_vsg * n_vsd);
        for (int i = 0; i < n_vsg * n_vsd; i++) ipass_tab[i] = vals[i];
        count(18, n_vsg);
        for (int i = 0; i < n_vsg; i++) begin
            if (vals[i] < 0.0) bad(18, "a capacitance is negative");
            cgate_tab[i] = vals[i];
        end
        t_sat = t_eval - t_first;                       // T_sat = t_eval - t_first
    endtask

    // =============================== pass cell tables ==========================================

    // I(VSG, VSD), bilinear between the four table points around (vsg, vsd). Outside the grid
    // the point is clamped to its edge, where the slope along that axis is zero. The slopes of
    // the same bilinear patch go to tab_di_dvsg and tab_di_dvsd. The cell is searched from the
    // last one used: the operating point moves by far less than a cell in a step.
    function real pass_table(input real vsg, input real vsd);
        real x, y, hx, hy, fx, fy, i00, i01, i10, i11;
        int k;
        x = vsg < vsg_grid[0] ? vsg_grid[0] : (vsg > vsg_grid[n_vsg - 1] ? vsg_grid[n_vsg - 1] : vsg);
        y = vsd < vsd_grid[0] ? vsd_grid[0] : (vsd > vsd_grid[n_vsd - 1] ? vsd_grid[n_vsd - 1] : vsd);
        while (iv > 0 && x < vsg_grid[iv]) iv--;
        while (iv < n_vsg - 2 && x > vsg_grid[iv + 1]) iv++;
        while (iu > 0 && y < vsd_grid[iu]) iu--;
        while (iu < n_vsd - 2 && y > vsd_grid[iu + 1]) iu++;
        hx = vsg_grid[iv + 1] - vsg_grid[iv];
        hy = vsd_grid[iu + 1] - vsd_grid[iu];
        fx = (x - vsg_grid[iv]) / hx;                   // 0..1 across the cell in VSG
        fy = (y - vsd_grid[iu]) / hy;                   // 0..1 across the cell in VSD
        k = iv * n_vsd + iu;
        i00 = ipass_tab[k];                             // I(v_i,   u_j)
        i01 = ipass_tab[k + 1];                         // I(v_i,   u_j+1)
        i10 = ipass_tab[k + n_vsd];                     // I(v_i+1, u_j)
        i11 = ipass_tab[k + n_vsd + 1];                 // I(v_i+1, u_j+1)
        tab_di_dvsg = (x == vsg) ? ((1.0 - fy) * (i10 - i00) + fy * (i11 - i01)) / hx : 0.0;
        tab_di_dvsd = (y == vsd) ? ((1.0 - fx) * (i01 - i00) + fx * (i11 - i10)) / hy : 0.0;
        // I = (1-fx)(1-fy) I00 + (1-fx) fy I01 + fx (1-fy) I10 + fx fy I11
        return (1.0 - fx) * ((1.0 - fy) * i00 + fy * i01) + fx * ((1.0 - fy) * i10 + fy * i11);
    endfunction

    // C_gate(VSG): linear between the grid's points, clamped at its ends
    function real gate_cap(input real vsg);
        int c;
        if (vsg <= vsg_grid[0]) return cgate_tab[0];
        if (vsg >= vsg_grid[n_vsg - 1]) return cgate_tab[n_vsg - 1];
        c = iv;
        while (c > 0 && vsg < vsg_grid[c]) c--;
        while (c < n_vsg - 2 && vsg > vsg_grid[c + 1]) c++;
        return cgate_tab[c] + (vsg - vsg_grid[c]) / (vsg_grid[c + 1] - vsg_grid[c])
                              * (cgate_tab[c + 1] - cgate_tab[c]);
    endfunction

    // the gate voltage at which the pass cell carries i_a at VSD = vin_a - vout_a (bisection on
    // the table, which rises with VSG); for benches that start near lock
    function real vg_at_load(input real i_a, input real vin_a, input real vout_a);
        real lo, hi, mid;
        lo = vsg_grid[0];
        hi = vsg_grid[n_vsg - 1];
        if (pass_table(hi, vin_a - vout_a) < i_a)
            $fatal(1, "revdtc: the pass table does not reach %g A at VSD %g V", i_a, vin_a - vout_a);
        if (pass_table(lo, vin_a - vout_a) > i_a)
            $fatal(1, "revdtc: the pass table is above %g A at its lowest VSG", i_a);
        repeat (60) begin
            mid = 0.5 * (lo + hi);
            if (pass_table(mid, vin_a - vout_a) < i_a) lo = mid; else hi = mid;
        end
        return vin_a - 0.5 * (lo + hi);
    endfunction

    // a bench's start: VG and VOUT from the next step on, with the preprocessing stage settled
    task preset(input real vg_a, input real vout_a);
        vg = vg_a;
        vout = vout_a;
        VOUT = vout;
        preset_done = 1;
        started = 0;
    endtask

    // =================================== the loop ==============================================

    // the test injection at time t_s (s): what the stage senses is VOUT plus this
    function real injection(input real t_s);
        return (inj_amp == 0.0) ? 0.0 : inj_amp * $sin(2.0 * PI * inj_hz * (t_s - inj_t0));
    endfunction

    // the VDTC at a clock rise at t_r that saw dvm: this cycle's pulses
    task start_pulses(input real t_r, input real dvm);
        real t_a, t_b, t_end, t_p;
        bit sat;
        q_up_last = q_cycle_up;
        q_dn_last = q_cycle_dn;
        q_cycle_up = 0.0;
        q_cycle_dn = 0.0;
        cycles++;
        dvm_sampled = dvm;
        t_a = t_r + t_first;                            // first crossing: the pulse starts
        t_end = t_r + t_eval;                           // CLK fall resets the VDTC
        pulses_from = t_a;
        pulses_to = t_end;
        if (IBIAS < 0.5 * IBIAS_NOM) begin              // no bias: no pulse
            up_on = 0.0; up_off = 0.0; dn_on = 0.0; dn_off = 0.0;
            t_pulse = 0.0;
            return;
        end
        t_p = k_vdtc * (dvm < 0.0 ? -dvm : dvm);        // T = K_VDTC |dVM|
        sat = t_p >= t_sat;                             // the second crossing never comes
        if (sat) t_p = t_sat;                           // T <= T_sat = t_eval - t_first
        t_pulse = t_p;
        t_b = t_a + t_p;                                // second crossing: the pulse ends
        if (dvm < 0.0) begin                            // VOUT low: UP sinks i_up from VG
            up_on = t_a;
            up_off = sat ? t_end : t_b + t_overlap;     // both run t_overlap past the second
            dn_on = sat ? 0.0 : t_b;
            dn_off = sat ? 0.0 : t_b + t_overlap;
        end else begin                                  // VOUT high: DN sources i_dn into VG
            dn_on = t_a;
            dn_off = sat ? t_end : t_b + t_overlap;
            up_on = sat ? 0.0 : t_b;
            up_off = sat ? 0.0 : t_b + t_overlap;
        end
        if (up_off > t_end) up_off = t_end;
        if (dn_off > t_end) dn_off = t_end;
    endtask

    always @(posedge CLK) begin
        rise_pending = 1;
        t_rise = $realtime * 1.0e-9;
    end

    // CLK fall resets the VDTC: no pulse runs past it, whatever the clock's duty
    always @(negedge CLK) begin : fall
        real t_f;
        t_f = $realtime * 1.0e-9;
        if (up_off > t_f) up_off = (up_on > t_f) ? up_on : t_f;
        if (dn_off > t_f) dn_off = (dn_on > t_f) ? dn_on : t_f;
        if (pulses_to > t_f) pulses_to = t_f;
    end

    // one fixed time step, from t0 = t - dt to t
    real t, t0, vin0, dvin, vm0, v_target, q_up, q_dn, q_cp, vsg, vsd, gm, gds, ip, sum_in;
    real a11, a12, a21, a22, b1, b2, det, dvg, dvout, f_up, f_dn, lo, hi;
    task step();
        t = $realtime * 1.0e-9;
        t0 = t - dt;
        sum_in = VIN + VREF + IBIAS + ILOAD;            // NaN or infinite in, NaN here
        if (sum_in - sum_in != 0.0) $fatal(1, "revdtc: an input is NaN or infinite at %0.3f ns", $realtime);
        if (CLK !== 1'b0 && CLK !== 1'b1) $fatal(1, "revdtc: CLK is %b at %0.3f ns", CLK, $realtime);
        if (!started) begin
            if (!preset_done) begin                     // cold start: pass device off, VOUT at 0
                vg = VIN;
                vout = 0.0;
            end
            vin_prev = VIN;
            vm = k_pre * (vout - VREF - v_os);          // the stage starts settled
            started = 1;
        end
        if (!vref_noted && (VREF - p_vref > 0.05 || p_vref - VREF > 0.05)) begin
            $display("revdtc: note: VREF %g V, parameters from %s at VREF %g V", VREF, params_file, p_vref);
            vref_noted = 1;
        end
        vin0 = vin_prev;                                // VIN at the step's start
        dvin = VIN - vin0;
        vin_prev = VIN;

        // preprocessing stage: d(vm)/dt = 2 pi pre_pole_hz (K_PRE (v_x - VREF - V_OS) - vm),
        // v_x held at its value at the step's start
        v_x = vout + injection(t0);
        v_target = k_pre * (v_x - VREF - v_os);
        vm0 = vm;
        vm = v_target + (vm - v_target) * a_pre;

        // VDTC: a clock rise within this step samples dVM at its own time
        if (rise_pending) begin
            rise_pending = 0;
            start_pulses(t_rise, vm0 + (vm - vm0) * (t_rise - t0) / dt);
        end

        // pump: Q = I x (the time each pump is on within [t0, t])
        q_up = 0.0;
        q_dn = 0.0;
        if (t > pulses_from && t0 < pulses_to) begin
            f_up = vg / V_COMPLY;                       // the sink's headroom above VSS
            f_dn = (VIN - vg) / V_COMPLY;               // the source's headroom below VIN
            f_up = f_up > 1.0 ? 1.0 : (f_up < 0.0 ? 0.0 : f_up);
            f_dn = f_dn > 1.0 ? 1.0 : (f_dn < 0.0 ? 0.0 : f_dn);
            lo = up_on > t0 ? up_on : t0;
            hi = up_off < t ? up_off : t;
            if (hi > lo) q_up = i_up * f_up * (hi - lo);
            lo = dn_on > t0 ? dn_on : t0;
            hi = dn_off < t ? dn_off : t;
            if (hi > lo) q_dn = i_dn * f_dn * (hi - lo);
            q_cycle_up += q_up;
            q_cycle_dn += q_dn;
        end
        q_cp = q_dn - q_up;                             // into VG

        // pass cell from its table at the step's start, with the slopes across the step
        vsg = vin0 - vg;                                // VSG = VIN - VG
        vsd = vin0 - vout;                              // VSD = VIN - VOUT
        ip = pass_table(vsg, vsd);
        gm = tab_di_dvsg;                               // dI/dVSG
        gds = tab_di_dvsd;                              // dI/dVSD
        c_gate = gate_cap(vsg);
        i_pass = ip;

        // (C_gate + Cc) dVG - Cc dVOUT = Q_cp + C_gate dVIN
        a11 = c_gate + cc;
        a12 = -cc;
        b1 = q_cp + c_gate * dvin;
        // (c_load + Cc) dVOUT - Cc dVG = (i_pass at the step's midpoint - i_load) dt, where
        // i_pass(mid) = i_pass + (gm (dVIN - dVG) + gds (dVIN - dVOUT)) / 2
        a21 = -cc + 0.5 * dt * gm;
        a22 = c_load + cc + 0.5 * dt * gds;
        b2 = (ip + 0.5 * (gm + gds) * dvin - ILOAD) * dt;
        det = a11 * a22 - a12 * a21;
        dvg = (b1 * a22 - a12 * b2) / det;
        dvout = (a11 * b2 - a21 * b1) / det;
        vg += dvg;
        vout += dvout;
        if (vout - vout != 0.0 || vg - vg != 0.0)       // NaN or infinite
            $fatal(1, "revdtc: VOUT %g, VG %g at %0.3f ns: the model has failed", vout, vg, $realtime);
        VOUT = vout;
    endtask

    initial begin
        string f;
        VOUT = 0.0;
        if ($value$plusargs("params=%s", f)) read_params(f);
        else read_params(PARAMS);
        dt = DT_NS * 1.0e-9;
        a_pre = $exp(-2.0 * PI * pre_pole_hz * dt);
        ready = 1;
        forever begin
            #(DT_NS);
            step();
        end
    end

endmodule
