// tb_chip: the model alone, as a chip-level user runs it, self-checking.
//
//   0 us      start-up at 1 mA: VG from VIN, VOUT from 0 (the load folds back below 0.1 V, as
//             logic does, so that no current sink pulls VOUT below ground)
//   20 us     1 -> 10 mA in 100 ns, at a clock rise
//   27 us     10 -> 1 mA in 100 ns, at a clock rise
//   34 us     VREF 1.2 -> 1.0 V in 100 ns (from the parameter file's vref, by -0.2 V)
//   41 us     end
//
// Figures and limits (the specification's rows on transistors):
//   startup_err_mv     worst 100 ns average of |VOUT - VREF| from 15 to 20 us      <= 12 mV
//   undershoot_mv      VREF - lowest VOUT in the 5 us after the step up           <= 300 mV
//   overshoot_mv       highest VOUT - VREF in the 5 us after the step down        <= 300 mV
//   settle_up_mv       worst 100 ns average from 5 us after the step up to the
//                      next event, against the average of its last 1 us           <= 12 mV
//   settle_down_mv     the same after the step down                               <= 12 mV
//   vref_settle_mv     worst 100 ns average of |VOUT - VREF| from 5 us after the
//                      VREF change to the end                                     <= 12 mV
// Each is printed as `name = value` with its limit and verdict beside it. The run ends with
// `tb_chip: PASS` or `tb_chip: FAIL` and exits non-zero on a miss, on an unknown CLK, or on
// a NaN or infinite VOUT (the model stops on those itself).
//
// Plusargs: +params=FILE (else the model's default, model/params/tt.txt).
`timescale 1ns / 1ps

module tb_chip;
    import revdtc_meas::*;

    parameter real DT_NS = 0.5;          // the model's time step (ns)
    localparam real TS_NS = 1.0;          // sampling of VOUT (ns)

    real vin = 0.0, vref = 0.0, ibias = 1.0e-6, iload_ma = 1.0, iload, vout;
    logic clk = 1'b0;
    bit clock_on = 0;
    real t_last_rise = -1.0;
    int misses = 0;

    revdtc #(.DT_NS(DT_NS)) dut (.VIN(vin), .VREF(vref), .CLK(clk), .IBIAS(ibias), .ILOAD(iload), .VOUT(vout));

    // load: iload_ma into logic that folds back below 0.1 V (as the transistor benches' load)
    always @(vout or iload_ma) iload = 1.0e-3 * iload_ma * (1.0 - $exp(-(vout > 0.0 ? vout : 0.0) / 25.0e-3));

    initial begin
        wait (clock_on);
        #10;
        forever begin
            clk = 1'b1;
            t_last_rise = $realtime;
            #(dut.t_eval * 1.0e9);
            clk = 1'b0;
            #((1.0 / dut.fs - dut.t_eval) * 1.0e9);
        end
    end

    // VOUT every TS_NS for n samples; a NaN or infinite sample stops the run
    task record(input int n, output real v[]);
        v = new[n];
        for (int i = 0; i < n; i++) begin
            if (vout - vout != 0.0) $fatal(1, "tb_chip: VOUT is %g at %0.3f ns", vout, $realtime);
            v[i] = vout;
            #(TS_NS);
        end
    endtask

    // waits for the next clock rise
    task to_rise();
        real w;
        w = t_last_rise + 1.0e9 / dut.fs - $realtime;
        while (w < 1.0) w += 1.0e9 / dut.fs;
        #(w);
    endtask

    task ramp_load(input real a, input real b);
        for (int i = 1; i <= 100; i++) begin
            #1;
            iload_ma = a + (b - a) * i / 100.0;
        end
    endtask

    task check(input string name, input real value, input real limit);
        bit ok;
        ok = value <= limit;                            // a NaN is not <= anything: a miss
        if (!ok) misses++;
        if (ok) $display("%s = %.3f    limit %g mV: met", name, value, limit);
        else $display("%s = %.3f    limit %g mV: MISSED", name, value, limit);
    endtask

    // the extreme of VOUT against ref over n samples: the lowest (dir < 0) or highest
    function automatic real extreme(input real v[], input real ref_v, input int dir);
        real e = 0.0;
        foreach (v[i]) begin
            if (dir < 0 && ref_v - v[i] > e) e = ref_v - v[i];
            if (dir > 0 && v[i] - ref_v > e) e = v[i] - ref_v;
        end
        return e;
    endfunction

    initial begin
        real v[], w[], a[], b[], final_v;
        real t_up;
        wait (dut.ready);
        vin = dut.p_vin;
        vref = dut.p_vref;
        $display("tb_chip: %s, corner %s, VIN %g V, VREF %g V, step %g ns", dut.params_file, dut.corner,
                 vin, vref, DT_NS);
        #(DT_NS / 2.0);
        clock_on = 1;

        // START-UP: 0 to 20 us; the figure from 15 us on
        #(15000.0 - DT_NS / 2.0);
        record(5000, v);
        check("startup_err_mv", 1.0e3 * worst_average(v, TS_NS * 1.0e-9, 100.0e-9, vref), 12.0);

        // STEP UP at the first clock rise from 20 us
        to_rise();
        fork
            ramp_load(1.0, 10.0);
            record(5000, v);
        join
        record(2000, w);                                // 5 to 7 us after the edge
        check("undershoot_mv", 1.0e3 * extreme(v, vref, -1), 300.0);
        a = new[1000];
        foreach (a[i]) a[i] = w[1000 + i];
        final_v = average(a);
        check("settle_up_mv", 1.0e3 * worst_average(w, TS_NS * 1.0e-9, 100.0e-9, final_v), 12.0);

        // STEP DOWN at the next clock rise
        to_rise();
        fork
            ramp_load(10.0, 1.0);
            record(5000, v);
        join
        record(2000, w);
        check("overshoot_mv", 1.0e3 * extreme(v, vref, 1), 300.0);
        foreach (a[i]) a[i] = w[1000 + i];
        final_v = average(a);
        check("settle_down_mv", 1.0e3 * worst_average(w, TS_NS * 1.0e-9, 100.0e-9, final_v), 12.0);

        // VREF CHANGE: down by 0.2 V in 100 ns
        to_rise();
        for (int i = 1; i <= 100; i++) begin
            #1;
            vref = dut.p_vref - 0.2 * i / 100.0;
        end
        #(4900.0);
        record(2000, w);
        check("vref_settle_mv", 1.0e3 * worst_average(w, TS_NS * 1.0e-9, 100.0e-9, vref), 12.0);

        if (misses > 0) begin
            $display("tb_chip: FAIL, %0d figure(s) missed", misses);
            $fatal(1, "tb_chip: %0d figure(s) missed", misses);
        end
        $display("tb_chip: PASS");
        $finish;
    end

endmodule
