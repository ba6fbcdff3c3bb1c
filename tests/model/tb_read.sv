// The model's parameter reader: reads the file named by +params=FILE and prints what it read,
// or stops with the reader's message. tests/model/run.tcl feeds it good and bad files.
`timescale 1ns / 1ps

module tb_read;
    real vin = 1.8, vref = 1.2, ibias = 1.0e-6, iload = 0.0, vout;
    logic clk = 1'b0;

    revdtc #(.PARAMS("no default: the test names the file")) dut (.VIN(vin), .VREF(vref), .CLK(clk),
                                                                  .IBIAS(ibias), .ILOAD(iload), .VOUT(vout));

    initial begin
        wait (dut.ready);
        $display("read corner %s vin %g vref %g fs %g t_eval %g k_pre %g pre_pole_hz %g k_vdtc %g v_os %g",
                 dut.corner, dut.p_vin, dut.p_vref, dut.fs, dut.t_eval, dut.k_pre, dut.pre_pole_hz,
                 dut.k_vdtc, dut.v_os);
        $display("read t_first %g t_overlap %g i_up %g i_dn %g cc %g c_load %g t_sat %g",
                 dut.t_first, dut.t_overlap, dut.i_up, dut.i_dn, dut.cc, dut.c_load, dut.t_sat);
        $display("read grid %0d x %0d, vsg %g..%g, vsd %g..%g, ipass last %g, cgate last %g",
                 dut.n_vsg, dut.n_vsd, dut.vsg_grid[0], dut.vsg_grid[dut.n_vsg - 1], dut.vsd_grid[0],
                 dut.vsd_grid[dut.n_vsd - 1], dut.ipass_tab[dut.n_vsg * dut.n_vsd - 1],
                 dut.cgate_tab[dut.n_vsg - 1]);
        $finish;
    end
endmodule
