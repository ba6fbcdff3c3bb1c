// tb_step: the undershoot of a 1 -> 10 mA load step in 100 ns, from lock at 1 mA, launched at
// eight phases after a clock rise, 0 to 87.5 ns in 12.5 ns, as the transistors' step bench
// launches them. One chained run: lock for 3 us, then for each phase the edge up, 6 us at
// 10 mA, 100 ns back down to 1 mA and 6 us at 1 mA before the next phase.
//
// Figures: undershoot_at<phase>_mv = VREF - the lowest VOUT in the 5 us from the start of that
// phase's edge (mV), undershoot_mv = the worst of the eight and undershoot_phase_ns its phase.
//
// Plusargs: +params=FILE (else the model's default); +phase_ns=X runs that one phase alone
// (for the model's tests), and then the worst is of that one. VIN and VREF are the parameter
// file's vin and vref; the load edge is a 1 ns staircase of 100 steps. Every action of the
// bench falls half a model step between the model's steps.
`timescale 1ns / 1ps

module tb_step;
    import revdtc_meas::*;

    parameter real DT_NS = 0.5;          // the model's time step (ns)
    localparam real LOCK_NS = 3000.0;     // at 1 mA before the first phase
    localparam real HOLD_NS = 6000.0;     // each plateau
    localparam real EDGE_NS = 100.0;      // load edge
    localparam real WIN_NS = 5000.0;      // undershoot window from the edge's start
    localparam real I_LO = 1.0e-3, I_HI = 10.0e-3;

    real vin = 0.0, vref = 0.0, ibias = 1.0e-6, iload = I_LO, vout;
    logic clk = 1'b0;
    bit clock_on = 0;
    real t_last_rise = -1.0;              // ns

    revdtc #(.DT_NS(DT_NS)) dut (.VIN(vin), .VREF(vref), .CLK(clk), .IBIAS(ibias), .ILOAD(iload), .VOUT(vout));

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

    // the load from a to b in EDGE_NS, 1 ns a step
    task ramp(input real a, input real b);
        for (int i = 1; i <= 100; i++) begin
            #(EDGE_NS / 100.0);
            iload = a + (b - a) * i / 100.0;
        end
    endtask

    initial begin
        real phases[], dips[], vmin, period_ns, wait_ns, only;
        string names[];
        int k, n;
        wait (dut.ready);
        vin = dut.p_vin;
        vref = dut.p_vref;
        dut.preset(dut.vg_at_load(I_LO, vin, vref + dut.v_os), vref + dut.v_os);
        $display("tb_step: %s, corner %s, VREF %g V, step %g ns", dut.params_file, dut.corner, vref, DT_NS);
        #(DT_NS / 2.0);
        clock_on = 1;
        #(LOCK_NS);
        period_ns = 1.0e9 / dut.fs;
        n = 8;
        if ($value$plusargs("phase_ns=%f", only)) n = 1;
        phases = new[n];
        dips = new[n];
        names = new[n];
        for (int p = 0; p < n; p++) begin
            phases[p] = (n == 1) ? only : 12.5 * p;
            names[p] = $sformatf("%0d", int'($floor(phases[p])));
            if (phases[p] != $floor(phases[p])) names[p] = $sformatf("%0dp5", int'($floor(phases[p])));
            // the edge starts phases[p] after the next clock rise
            wait_ns = t_last_rise + period_ns + phases[p] - $realtime;
            while (wait_ns < 1.0) wait_ns += period_ns;
            #(wait_ns);
            vmin = vout;
            fork
                ramp(I_LO, I_HI);
                repeat (int'(WIN_NS)) begin
                    if (vout < vmin) vmin = vout;
                    #1;
                end
            join
            dips[p] = 1.0e3 * (vref - vmin);
            #(HOLD_NS + EDGE_NS - WIN_NS);
            ramp(I_HI, I_LO);
            #(HOLD_NS);
        end
        for (int p = 0; p < n; p++)
            $display("undershoot_at%sns_mv = %.3f", names[p], dips[p]);
        k = worst(dips);
        $display("undershoot_mv = %.3f", dips[k]);
        $display("undershoot_phase_ns = %g", phases[k]);
        $finish;
    end

endmodule
