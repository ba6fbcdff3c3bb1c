# Writes tests/cases/model/standin_tt.txt, a stand-in parameter file for the model's benches
# until the model bench writes model/params/tt.txt from the block decks. Run:
#   tclsh tests/model/standin.tcl
#
# It is not the pass cell: its table is a smooth square law (I = beta Veff^2 in saturation,
# beta (2 Veff VSD - VSD^2) in triode, Veff = 2 n phi_t ln(1 + exp((VSG - Vt) / (2 n phi_t))),
# 5 %/V of output conductance) put through three figures of the pass cell at tt in the
# document of block figures: VSG rises 201 mV from 1 to 10 mA and VG is 0.758 V at 20 mA
# (VSG 1.042 V), which give Vt = 0.626 V and beta = 0.1156 A/V^2. Its gate capacitance rises
# linearly from 1.0 pF at VSG 0 to 1.4 pF at 1.8 V (1.33 pF at 10 mA, from the coupling 0.859
# with Cc 8.12 pF). The other figures are the block figures at tt: K_PRE 0.674, the stage's
# 27.7 ns settling to 1 % (a pole near 26.5 MHz), the core's 0.175 ns/mV at VOUT over K_PRE
# (K_VDTC 0.26 ns/mV), the first UP edge 19.2 ns after the clock edge, 1.1 ns of overlap, the
# pump's 9.61 / 9.65 uA, Cc 8.12 pF and the core's offset of -0.10 mV. No figure of the model
# may be quoted from this file as the regulator's.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root tests cases model standin_tt.txt]

set vt 0.626
set beta 0.1156
set nphit2 [expr {2 * 1.4 * 0.02585}]
set lambda 0.05

proc ipass {vsg vsd} {
    global vt beta nphit2 lambda
    if {$vsd <= 0} { return 0.0 }
    set veff [expr {$nphit2 * log(1 + exp(($vsg - $vt) / $nphit2))}]
    if {$vsd < $veff} {
        return [expr {$beta * (2 * $veff * $vsd - $vsd * $vsd)}]
    }
    return [expr {$beta * $veff * $veff * (1 + $lambda * ($vsd - $veff))}]
}

set vsg {}
for {set i 0} {$i <= 36} {incr i} { lappend vsg [format %.3f [expr {0.05 * $i}]] }
set vsd {0 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.4 1.6 1.8}

set f [open $out w]
puts $f "# Stand-in parameters, written by tests/model/standin.tcl (see there): a smooth square-law"
puts $f "# pass table through three figures of the pass cell at tt, and the block figures at tt."
puts $f "# Not the regulator's parameters: the model bench writes those into model/params/."
puts $f "corner standin_tt"
puts $f "vin 1.8"
puts $f "vref 1.2"
puts $f "fs 10e6"
puts $f "t_eval 50e-9"
puts $f "k_pre 0.674"
puts $f "pre_pole_hz 26.5e6"
puts $f "k_vdtc 0.26e-6"
puts $f "v_os -0.10e-3"
puts $f "t_first 19.2e-9"
puts $f "t_overlap 1.1e-9"
puts $f "i_up 9.61e-6"
puts $f "i_dn 9.65e-6"
puts $f "cc 8.12e-12"
puts $f "c_load 200e-12"
puts $f "vsg [llength $vsg] $vsg"
puts $f "vsd [llength $vsd] $vsd"
set row {}
foreach g $vsg {
    foreach d $vsd { lappend row [format %.6e [ipass $g $d]] }
}
puts $f "ipass $row"
set cg {}
foreach g $vsg { lappend cg [format %.4e [expr {1.0e-12 + 0.4e-12 * $g / 1.8}]] }
puts $f "cgate $cg"
close $f
puts "wrote $out"
