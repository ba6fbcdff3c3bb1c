// The pass cell's table in the model: bilinear on both axes, clamped at the grid's edges, its
// slopes, C_gate(VSG), and the gate voltage for a load. Known answers typed from
// tests/cases/model/table.txt:
//   VSG 0.2, 0.5, 1.0 (rows) by VSD 0, 0.1, 0.4, 1.0 (columns)
//   0  1e-4  3e-4  4e-4 / 0  2e-3  5e-3  6e-3 / 0  8e-3  20e-3  25e-3 (A)
//   C_gate 1, 1.5, 3 pF
`timescale 1ns / 1ps

module tb_table;
    `include "checks.svh"

    real vin = 1.8, vref = 1.2, ibias = 1.0e-6, iload = 0.0, vout;
    logic clk = 1'b0;

    revdtc #(.PARAMS("tests/cases/model/table.txt")) dut (.VIN(vin), .VREF(vref), .CLK(clk), .IBIAS(ibias),
                                                         .ILOAD(iload), .VOUT(vout));

    initial begin
        wait (dut.ready);
        // on the grid
        near("grid point (0.5, 0.4)", dut.pass_table(0.5, 0.4), 5e-3, 1e-15);
        near("grid point (1.0, 0.1)", dut.pass_table(1.0, 0.1), 8e-3, 1e-15);
        near("grid corner (0.2, 0.0)", dut.pass_table(0.2, 0.0), 0.0, 1e-15);
        // middle of a cell: the mean of its corners, 1e-4 3e-4 2e-3 5e-3
        near("cell middle (0.35, 0.25)", dut.pass_table(0.35, 0.25), 1.85e-3, 1e-15);
        near("cell middle, slope in VSG", dut.tab_di_dvsg, 11e-3, 1e-12);
        near("cell middle, slope in VSD", dut.tab_di_dvsd, 1.6e-3 / 0.3, 1e-12);
        // unequal fractions, 0.2 in VSG and 0.7 in VSD: 0.8 (0.3 1e-4 + 0.7 3e-4) + 0.2 (0.3 2e-3 + 0.7 5e-3);
        // the axes swapped would give 0.3 (0.8 1e-4 + 0.2 3e-4) + 0.7 (0.8 2e-3 + 0.2 5e-3) = 1.862e-3
        near("fractions 0.2 and 0.7 (0.26, 0.31)", dut.pass_table(0.26, 0.31), 1.012e-3, 1e-15);
        // along one axis
        near("along VSG (0.75, 0.1)", dut.pass_table(0.75, 0.1), 5e-3, 1e-15);
        near("along VSD (1.0, 0.7)", dut.pass_table(1.0, 0.7), 22.5e-3, 1e-15);
        near("along VSD, uneven cell (0.5, 0.2)", dut.pass_table(0.5, 0.2), 2e-3 + 3e-3 / 3.0, 1e-15);
        // a point far from the last one used: the cell search runs both ways
        near("after a jump (0.21, 0.05)", dut.pass_table(0.21, 0.05), 0.5 * ((29.0 / 30.0) * 1e-4 + (1.0 / 30.0) * 2e-3), 1e-15);
        // clamped at the edges, with no slope across an edge
        near("VSG above the grid (1.5, 0.4)", dut.pass_table(1.5, 0.4), 20e-3, 1e-15);
        near("VSG above the grid (1.5, 0.7)", dut.pass_table(1.5, 0.7), 22.5e-3, 1e-15);
        near("no VSG slope past the grid", dut.tab_di_dvsg, 0.0, 0.0);
        near("but a VSD slope there", dut.tab_di_dvsd, 5e-3 / 0.6, 1e-12);
        near("VSG below the grid (0.0, 1.0)", dut.pass_table(0.0, 1.0), 4e-4, 1e-15);
        near("VSD above the grid (0.5, 1.7)", dut.pass_table(0.5, 1.7), 6e-3, 1e-15);
        near("no VSD slope past the grid", dut.tab_di_dvsd, 0.0, 0.0);
        near("VSD below the grid (1.0, -0.2)", dut.pass_table(1.0, -0.2), 0.0, 1e-15);
        near("past both (2.0, 2.0)", dut.pass_table(2.0, 2.0), 25e-3, 1e-15);
        // gate capacitance, linear in VSG, clamped
        near("C_gate at 0.35 V", dut.gate_cap(0.35), 1.25e-12, 1e-24);
        near("C_gate at 0.75 V", dut.gate_cap(0.75), 2.25e-12, 1e-24);
        near("C_gate below the grid", dut.gate_cap(0.0), 1e-12, 1e-24);
        near("C_gate above the grid", dut.gate_cap(1.8), 3e-12, 1e-24);
        // the gate voltage for a load: VSG 0.5 V for 5 mA and 0.75 V for 12.5 mA at VSD 0.4 V
        near("VG for 5 mA at VOUT 1.4 V", dut.vg_at_load(5e-3, 1.8, 1.4), 1.3, 1e-12);
        near("VG for 12.5 mA at VOUT 1.4 V", dut.vg_at_load(12.5e-3, 1.8, 1.4), 1.05, 1e-12);
        done();
    end
endmodule
