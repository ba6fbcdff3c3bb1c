// The VDTC and the pump in the model: a known dVM gives the known charge on VG, from the first
// crossing on, of the right sign, with the overlap's cost, and no more than T_sat.
// tests/cases/model/pulse.txt: no pass current, so that VG and VOUT move by the pump alone and
// its charge is Q = (C_gate + Cc) dVG - Cc dVOUT exactly; C_gate 1.5 pF, Cc 8 pF; i_up 10 uA,
// i_dn 12 uA; T = 0.2 ns per mV of VOUT - VREF - V_OS (K_PRE 0.5, K_VDTC 0.4 ns/mV), V_OS 2 mV;
// t_first 10 ns, t_overlap 1.3 ns, T_sat 30 ns. With DN (VOUT high) Q = i_dn (T + t_overlap) -
// i_up t_overlap, with UP Q = i_dn t_overlap - i_up (T + t_overlap); saturated, Q = +-I T_sat.
`timescale 1ns / 1ps

module tb_pulse;
    `include "checks.svh"

    parameter real DT_NS = 0.5;
    localparam real CG = 1.5e-12, CC = 8e-12, IUP = 10e-6, IDN = 12e-6, OV = 1.3e-9, VOS = 2e-3;

    real vin = 1.8, vref = 1.2, ibias = 1.0e-6, iload = 0.0, vout;
    logic clk = 1'b0;
    real t_rise = 0.0;

    revdtc #(.PARAMS("tests/cases/model/pulse.txt"), .DT_NS(DT_NS))
        dut (.VIN(vin), .VREF(vref), .CLK(clk), .IBIAS(ibias), .ILOAD(iload), .VOUT(vout));

    real vg0, vo0;

    function real charge();
        return (CG + CC) * (dut.vg - vg0) - CC * (vout - vo0);
    endfunction

    // at 60 ns after a rise: set VOUT - VREF - V_OS = dv, then go to the next rise
    task start(input real dv, input real ib);
        ibias = ib;
        vg0 = 0.9;
        vo0 = vref + VOS + dv;
        dut.preset(vg0, vo0);
        #40;
    endtask

    // to 60 ns after the rise, then the charge
    task finish_case(input string name, input real q);
        #60;
        near(name, charge(), q, 1e-20);
    endtask

    initial begin
        wait (dut.ready);
        #(DT_NS / 2.0);                          // the bench acts between the model's steps
        fork
            forever begin clk = 1'b1; #40; clk = 1'b0; #60; end
        join_none
        #60;

        // DN: +4.7 mV, T = 0.94 ns; first crossing at 10 ns
        start(4.7e-3, 1e-6);
        #(10.0 - 0.5);
        near("DN: nothing before the first crossing", charge(), 0.0, 1e-20);
        #1.0;
        // the last step ended DT/2 before this: i_dn for 0.5 ns - DT/2
        near("DN: i_dn from the first crossing", charge(), IDN * (0.5 - DT_NS / 2.0) * 1e-9, 1e-20);
        near("DN: pulse width T = K_VDTC K_PRE dV", dut.t_pulse, 0.94e-9, 1e-18);
        #(60.0 - 10.5);
        near("DN: Q = i_dn (T + t_ov) - i_up t_ov", charge(), IDN * (0.94e-9 + OV) - IUP * OV, 1e-20);
        // UP: -4.7 mV
        start(-4.7e-3, 1e-6);
        finish_case("UP: Q = i_dn t_ov - i_up (T + t_ov)", IDN * OV - IUP * (0.94e-9 + OV));
        // a pulse far shorter than a step: +0.1 mV, T = 20 ps
        start(0.1e-3, 1e-6);
        finish_case("DN of 20 ps: exact charge", IDN * (0.02e-9 + OV) - IUP * OV);
        start(-0.1e-3, 1e-6);
        finish_case("UP of 20 ps: exact charge", IDN * OV - IUP * (0.02e-9 + OV));
        // a pulse that ends within a step: 7.3 mV, T = 1.46 ns
        start(7.3e-3, 1e-6);
        finish_case("DN of 1.46 ns", IDN * (1.46e-9 + OV) - IUP * OV);
        // zero error: the overlap alone
        start(0.0, 1e-6);
        finish_case("zero error: (i_dn - i_up) t_ov", (IDN - IUP) * OV);
        // saturation: +-400 mV asks 80 ns, T_sat is 30 ns and no overlap follows
        start(0.4, 1e-6);
        finish_case("DN saturated: i_dn T_sat", IDN * 30e-9);
        near("DN saturated: pulse width T_sat", dut.t_pulse, 30e-9, 1e-18);
        start(-0.4, 1e-6);
        finish_case("UP saturated: -i_up T_sat", -IUP * 30e-9);
        // just short of saturation: 149 mV, T = 29.8 ns, overlap cut by CLK fall at 30 ns
        start(0.149, 1e-6);
        finish_case("DN near saturation: the overlap ends at CLK fall", IDN * 30e-9 - IUP * 0.2e-9);
        // no bias: no pulse
        start(4.7e-3, 0.2e-6);
        finish_case("IBIAS 0.2 uA: no charge", 0.0);
        done();
    end
endmodule
