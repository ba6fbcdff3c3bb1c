// tb_pm: the loop's phase margin by Middlebrook's series voltage injection inside the closed
// model loop. The source sits between VOUT and the input that the preprocessing stage senses;
// that input is a follower's gate, which draws no current, so the voltage injection alone
// gives the loop gain: with v_x what the stage senses (after the source) and v_y = VOUT,
// T = -v_y / v_x at the tone's frequency.
//
// One tone at a time, from 50 kHz to fs/3 (3.3 MHz): eq. (14) of the design's small-signal loop
// puts the crossover at about 150-800 kHz over the corners' block figures, well between, and
// the tones go on to fs/3 so that a loop ten times too fast (Cc entered 10x small) still shows
// its crossover, near 3 MHz. Where |T| stays above 1 up to fs/3 the loop has no margin that
// the tones can read: the run prints `pm_deg: not measured` and no figure, so that the row
// that needs the figure fails. |T| below 1 at the lowest tone stops the run. Each tone is at fs/N, so that a window of whole tone
// periods also holds whole clock periods and the clock's ripple falls out of the DFT. Each
// tone settles for 4 us (ten time constants of a 400 kHz loop); then v_x and v_y are taken
// every 1 ns over whole periods of the tone, 2 us or one period, and a DFT over that window
// gives their tones. The crossover is where |T| falls through 1, interpolated in log f; the
// margin is 180 deg + the phase of T there. One run simulates 132 us: about 11 s in Icarus.
//
// Tone: 5 mV. The pulses saturate at T_sat / (K_PRE K_VDTC) at VOUT, about 180 mV at tt
// (31 ns over 0.17 ns/mV), and the model has nothing that rounds (pulse widths and charge are
// real numbers), so 5 mV is small signal and clean.
//
// Plusargs: +params=FILE (the model's parameters; else the model's default), +iload_ma=X (the
// load, mA; required), +csv=FILE (one line per tone: f_hz,mag_db,phase_deg, under a header).
// Prints fc_hz = X and pm_deg = Y. The run starts at lock: VG from the pass table at the load,
// VOUT at VREF + V_OS, VIN and VREF at the parameter file's vin and vref.
`timescale 1ns / 1ps

module tb_pm;
    import revdtc_meas::*;

    parameter real DT_NS = 0.5;          // the model's time step (ns)
    localparam real AMP = 5.0e-3;         // injected tone, V peak
    localparam real TS_NS = 1.0;          // sampling of v_x and v_y (ns)
    localparam real SETTLE = 4.0e-6;      // each tone's settling (s), whole clock periods
    localparam real WINDOW = 2.0e-6;      // each tone's DFT window, at least (s)
    localparam real LOCK = 5.0e-6;        // settling at lock before the first tone (s)
    localparam real PI = 3.14159265358979323846;
    int n_list[] = '{200, 125, 80, 50, 40, 32, 25, 20, 16, 12, 8, 5, 4, 3};   // f = fs / N

    real vin = 0.0, vref = 0.0, ibias = 1.0e-6, iload = 0.0, vout;
    logic clk = 1'b0;
    bit clock_on = 0;

    revdtc #(.DT_NS(DT_NS)) dut (.VIN(vin), .VREF(vref), .CLK(clk), .IBIAS(ibias), .ILOAD(iload), .VOUT(vout));

    // clock: period 1/fs, high for t_eval, first rise 10 ns after it starts
    initial begin
        wait (clock_on);
        #10;
        forever begin
            clk = 1'b1;
            #(dut.t_eval * 1.0e9);
            clk = 1'b0;
            #((1.0 / dut.fs - dut.t_eval) * 1.0e9);
        end
    end

    // whether |T| falls through 0 dB anywhere in the tones
    function automatic bit falls(input real m[]);
        for (int i = 1; i < m.size(); i++) if (m[i - 1] > 0.0 && !(m[i] > 0.0)) return 1;
        return 0;
    endfunction

    initial begin
        real iload_ma, f, period, x_re, x_im, y_re, y_im, t_re, t_im, den, fc, pm;
        real xs[], ys[], fl[], mag[], ph[];
        int fd, n_win, ns, crossings, per_ts;
        string csv;
        time t_start;

        if (!$value$plusargs("iload_ma=%f", iload_ma)) $fatal(1, "tb_pm: +iload_ma=X (mA) is required");
        fd = 0;
        if ($value$plusargs("csv=%s", csv)) begin
            fd = $fopen(csv, "w");
            if (fd == 0) $fatal(1, "tb_pm: cannot write %s", csv);
            $fdisplay(fd, "f_hz,mag_db,phase_deg");
        end
        per_ts = int'(TS_NS / DT_NS);
        if (per_ts < 1 || per_ts * DT_NS - TS_NS > 1e-9 || TS_NS - per_ts * DT_NS > 1e-9)
            $fatal(1, "tb_pm: the model's step %g ns does not divide the %g ns sampling", DT_NS, TS_NS);
        wait (dut.ready);
        vin = dut.p_vin;
        vref = dut.p_vref;
        iload = iload_ma * 1.0e-3;
        dut.preset(dut.vg_at_load(iload, vin, vref + dut.v_os), vref + dut.v_os);
        $display("tb_pm: %s, corner %s, VREF %g V, load %g mA, step %g ns", dut.params_file, dut.corner,
                 vref, iload_ma, DT_NS);
        clock_on = 1;
        t_start = $time;
        #(DT_NS / 2.0);                 // samples fall between the model's steps
        #(LOCK * 1.0e9);

        fl = new[n_list.size()];
        mag = new[n_list.size()];
        ph = new[n_list.size()];
        foreach (n_list[k]) begin
            period = n_list[k] / dut.fs;
            f = 1.0 / period;
            dut.inj_t0 = $realtime * 1.0e-9;
            dut.inj_hz = f;
            dut.inj_amp = AMP;
            n_win = int'($ceil(WINDOW / period - 1e-9));
            if (n_win < 1) n_win = 1;
            #(SETTLE * 1.0e9);
            ns = int'(n_win * period * 1.0e9 / TS_NS);
            xs = new[ns];
            ys = new[ns];
            for (int i = 0; i < ns; i++) begin
                // the sample is of the step just taken, at $realtime - DT_NS / 2
                xs[i] = vout + dut.injection(($realtime - DT_NS / 2.0) * 1.0e-9);   // v_x
                ys[i] = vout;                                                       // v_y
                #(TS_NS);
            end
            tone(xs, TS_NS * 1.0e-9, f, x_re, x_im);
            tone(ys, TS_NS * 1.0e-9, f, y_re, y_im);
            // T = -v_y / v_x
            den = x_re * x_re + x_im * x_im;
            if (!(den > 0.0)) $fatal(1, "tb_pm: no tone in v_x at %g Hz", f);
            t_re = -(y_re * x_re + y_im * x_im) / den;
            t_im = -(y_im * x_re - y_re * x_im) / den;
            fl[k] = f;
            mag[k] = 10.0 * $log10(t_re * t_re + t_im * t_im);
            ph[k] = $atan2(t_im, t_re) * 180.0 / PI;
            if (fd != 0) $fdisplay(fd, "%.6g,%.4f,%.3f", fl[k], mag[k], ph[k]);
            $display("tb_pm: %9.1f Hz  |T| %8.3f dB  phase %8.2f deg  (v_x %.3g V, v_y %.3g V)",
                     f, mag[k], ph[k], $sqrt(den), $sqrt(y_re * y_re + y_im * y_im));
        end
        dut.inj_amp = 0.0;
        if (fd != 0) $fclose(fd);
        if (mag[n_list.size() - 1] > 0.0 && mag[0] > 0.0 && !falls(mag)) begin
            $display("tb_pm: |T| stays above 0 dB up to %g Hz (fs/%0d)", fl[n_list.size() - 1],
                     n_list[n_list.size() - 1]);
            $display("pm_deg: not measured, no crossover below fs/%0d", n_list[n_list.size() - 1]);
        end else begin
            crossover(fl, mag, ph, fc, pm, crossings);
            if (crossings > 1) $display("tb_pm: note: |T| falls through 0 dB %0d times; the first is taken", crossings);
            $display("fc_hz = %.6g", fc);
            $display("pm_deg = %.3f", pm);
        end
        $display("tb_pm: %0.1f us simulated", ($time - t_start) * 1.0e-3);
        $finish;
    end

endmodule
