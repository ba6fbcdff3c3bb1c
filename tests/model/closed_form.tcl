# The model loop's gain in closed form, for the model's tests: the small-signal loop of
# "A 270-mA Self-Calibrating-Clocked Output-Capacitor-Free LDO", Section IV, eqs. (7)-(14),
# with the loop delay and the preprocessing stage's pole, as a Middlebrook injection inside the
# sampled loop measures it.
#
# Continuous part (s = j 2 pi f), the signs as in the model:
#   preprocessing stage   P(s) = K_PRE / (1 + s / (2 pi pre_pole_hz))
#   VDTC and pump         one charge a cycle, q = I_CP K_VDTC dVM, as an impulse t_first after
#                         the clock rise: on average gm1 = K_VDTC I_CP fs (eq. 9), delayed
#                         e^(-s t_first)
#   gate and output       node equations with the pump current i_cp into VG:
#                           s (C_gate + Cc) vg - s Cc vout = i_cp
#                           s (c_load + Cc) vout - s Cc vg = -gm vg - gds vout
#                         vout / i_cp = -(gm - s Cc) / (s D(s)),
#                         D(s) = s ((C_gate + Cc)(c_load + Cc) - Cc^2) + (C_gate + Cc) gds + Cc gm
#   loop                  G(s) = P(s) gm1 e^(-s t_first) (gm - s Cc) / (s D(s))
# G has the pump's integrator at the origin (eq. 11 with R_CP infinite), the right-half-plane
# zero gm/Cc (eq. 13) and the output pole Cc gm / ((C_gate+Cc)(c_load+Cc) - Cc^2), which is
# gm/c_load for c_load >> Cc (eq. 12); where |G| = 1 and both poles are far, |G| = K_PRE gm1 /
# (2 pi f Cc), the UGBW of eq. (14).
#
# Loop delay. The pump's charge for a sample at the clock rise arrives t_first later (the pulse
# starts at the first crossing; a small pulse is an impulse there), hence e^(-s t_first). The
# sampling itself holds nothing: the VDTC samples dVM once a period and the pump delivers an
# impulse of charge, so G carries no zero-order-hold delay; sampling instead folds the loop's
# response at f - k fs back onto f. With an injection at f only, the sampled sequence is
# S = P(f) v_x(f) / (1 + sum over k != 0 of G(f - k fs)), and
#   T(f) = -v_y / v_x = G(f) / (1 + sum_{k != 0} G(f - k fs)).
# For a pure integrator loop with delay tau = t_first this is G times about
# 1 / (1 - w_u (1 - 2 tau fs) / (2 fs)), a gain of a few % and no phase at the crossover: the
# delay that the margin sees is t_first, and the half period that a held sample would add is
# absent. (The z-domain loop gain, the sum over all k, carries the half period; both give -1 at
# the same point, the stability limit.)

namespace eval closed_form {}

# complex numbers as {re im}
proc closed_form::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc closed_form::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc closed_form::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc closed_form::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc closed_form::carg_deg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}
}

# Reads a model parameter file into a dict: scalars as numbers, vsg/vsd as lists (the count
# dropped), ipass and cgate as lists. Only for the known-good test files; the model's own reader
# is what the tests check for bad files.
proc closed_form::read_params {path} {
    set f [open $path]
    set p [dict create]
    foreach line [split [read $f] \n] {
        set line [lindex [split $line #] 0]
        if {[llength $line] == 0} continue
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        switch -- $key {
            vsg - vsd { dict set p $key [lrange $values 1 end] }
            ipass - cgate { dict set p $key $values }
            default { dict set p $key [lindex $values 0] }
        }
    }
    close $f
    return $p
}

# The small-signal pass cell at (vsg, vsd) from a table whose cells are linear: gm, gds and
# C_gate of the cell that holds the point.
proc closed_form::pass_point {p vsg vsd} {
    set vg [dict get $p vsg]
    set vd [dict get $p vsd]
    set m [llength $vd]
    set i 0
    while {$i < [llength $vg] - 2 && $vsg > [lindex $vg [expr {$i + 1}]]} { incr i }
    set j 0
    while {$j < $m - 2 && $vsd > [lindex $vd [expr {$j + 1}]]} { incr j }
    set tab [dict get $p ipass]
    set i00 [lindex $tab [expr {$i * $m + $j}]]
    set i10 [lindex $tab [expr {($i + 1) * $m + $j}]]
    set i01 [lindex $tab [expr {$i * $m + $j + 1}]]
    set hx [expr {[lindex $vg [expr {$i + 1}]] - [lindex $vg $i]}]
    set hy [expr {[lindex $vd [expr {$j + 1}]] - [lindex $vd $j]}]
    set cg [lindex [dict get $p cgate] $i]
    list [expr {($i10 - $i00) / $hx}] [expr {($i01 - $i00) / $hy}] $cg
}

# G(f) as above; f may be negative (an alias)
proc closed_form::G {p gm gds cg f} {
    set pi [expr {acos(-1)}]
    set w [expr {2.0 * $pi * $f}]
    set cc [dict get $p cc]
    set cl [dict get $p c_load]
    set icp [dict get $p i_up]
    set gm1 [expr {[dict get $p k_vdtc] * $icp * [dict get $p fs]}]
    set pre [cdiv [list [dict get $p k_pre] 0.0] [list 1.0 [expr {$f / [dict get $p pre_pole_hz]}]]]
    set tf [dict get $p t_first]
    set delay [list [expr {cos($w * $tf)}] [expr {-sin($w * $tf)}]]
    set num [list $gm [expr {-$w * $cc}]]
    set d [list [expr {($cg + $cc) * $gds + $cc * $gm}] [expr {$w * (($cg + $cc) * ($cl + $cc) - $cc * $cc)}]]
    set sd [cmul [list 0.0 $w] $d]
    cmul [cmul $pre $delay] [cmul [list $gm1 0.0] [cdiv $num $sd]]
}

# T(f) = G(f) / (1 + sum_{k != 0} G(f - k fs)), aliases to |k| = kmax
proc closed_form::T {p gm gds cg f {kmax 400}} {
    set fs [dict get $p fs]
    set a {0.0 0.0}
    for {set k 1} {$k <= $kmax} {incr k} {
        set a [cadd $a [G $p $gm $gds $cg [expr {$f - $k * $fs}]]]
        set a [cadd $a [G $p $gm $gds $cg [expr {$f + $k * $fs}]]]
    }
    cdiv [G $p $gm $gds $cg $f] [cadd {1.0 0.0} $a]
}

# Crossover of |T| = 1 (bisection in log f between f_lo and f_hi) and the margin there.
# Returns {fc_hz pm_deg ugbw_hz} with ugbw_hz the eq. (14) figure K_PRE gm1 / (2 pi Cc).
proc closed_form::margin {p vsg vsd {f_lo 1e3} {f_hi 4e6}} {
    lassign [pass_point $p $vsg $vsd] gm gds cg
    set lo [expr {log($f_lo)}]
    set hi [expr {log($f_hi)}]
    if {[cabs [T $p $gm $gds $cg $f_lo]] <= 1.0 || [cabs [T $p $gm $gds $cg $f_hi]] >= 1.0} {
        error "closed_form::margin: |T| does not cross 1 between $f_lo and $f_hi Hz"
    }
    for {set n 0} {$n < 60} {incr n} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[cabs [T $p $gm $gds $cg [expr {exp($mid)}]]] > 1.0} { set lo $mid } else { set hi $mid }
    }
    set fc [expr {exp(0.5 * ($lo + $hi))}]
    set pm [expr {180.0 + [carg_deg [T $p $gm $gds $cg $fc]]}]
    set ugbw [expr {[dict get $p k_pre] * [dict get $p k_vdtc] * [dict get $p i_up] * [dict get $p fs] \
                    / (2.0 * acos(-1) * [dict get $p cc])}]
    list $fc $pm $ugbw
}
