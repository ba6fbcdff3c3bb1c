# revdtc datasheet

## The design

revdtc is an output-capacitor-free low-dropout regulator IP for SKY130 (sky130A, 1.8 V
devices). It supplies a 1.0-1.3 V logic domain (1.2 V typical) from a 1.62-1.98 V rail, 0.1 to
20 mA into the domain's 200 pF, within 10 mV of VREF untrimmed on every mismatch sample of the
error row (20 a corner, VREF 1.2 V, 1 mA, final run); at VREF 1.0 V and ss_cold, two of 100
samples miss 10 mV (+10.83 mV at worst, `make mc`, 2026-12-22). Its error amplifier is a
voltage-difference-to-time converter (VDTC) clocked at a fixed 10 MHz. A preprocessing stage
of two nfet followers into diode loads shifts VREF and VOUT to VINP and VINN; in each clock
cycle the VDTC discharges two timing nodes with currents set by a pfet pair on VINP and VINN,
and the node that crosses its detector first starts an UP or a DNB pulse, which the other's
crossing ends, so the pulse width is proportional to VOUT - VREF. A charge pump turns each pulse
into charge on the gate VG of a 1200 um pfet pass device, and a coupling capacitor Cc of 8.1 pF
from VOUT to VG feeds output steps straight back to the gate. The loop integrates in the pump, so
the output error is set by offsets, not by loop gain.

```
 IBIAS 1 uA --[bias]--NB NC PB PC--------------+
                 |                             |
                 PT (own leg)                  v
 VREF --+        v                          [cp]--VG--[pass]--+--> VOUT --> load
        [pre]--VINP, VINN-->[vdtc]--UP, DNB-->                 ^   Cc    |
 VOUT --+                     ^                                 +---||----+
                             CLK 10 MHz
```

## Ports

| name | direction | domain | description |
|---|---|---|---|
| VIN | supply | 1.62-1.98 V | input rail, also the pass-device source |
| VSS | supply | 0 V | ground |
| VREF | input | 1.0-1.3 V | output set point, high impedance (a follower gate) |
| CLK | input | VIN | 10 MHz, 50 % clock; high evaluates, low resets the VDTC |
| IBIAS | input | VIN | 1 uA reference current into the cell |
| VOUT | output | VREF | regulated output; sensed at the cell |

## The macro

![revdtc, the top cell](revdtc.png)

The whole regulator is one hard macro, `revdtc`, drawn from its five leaves (`doc/revdtc.png`,
from build/layout/revdtc.gds by `make layout-png`). Its abstract is build/layout/revdtc.lef,
which `make layout` writes (layout/revdtc.tcl, Magic's `lef write -hide`); the figures below
were read from the one built on 2026-12-22 from the layout scripts of this commit. SIZE is
270.650 by 177.205 um (0.0480 mm2), origin at the lower left.

| pin | layer | rectangle (um, lower left to upper right) | place |
|---|---|---|---|
| VIN | met4 | (0.000, 171.205) to (270.650, 177.205) | rail along the top edge, 6 um wide |
| VSS | met4 | (0.000, 0.000) to (270.650, 6.000) | rail along the bottom edge, 6 um wide |
| VOUT | met4 | (0.000, 108.005) to (109.860, 114.005) | strip under the pass cell, from the left edge, 6 um wide |
| CLK | met3 | (270.250, 169.605) to (270.650, 170.005) | 0.4 um square on the right edge |
| VREF | met3 | (270.250, 75.500) to (270.650, 75.900) | 0.4 um square on the right edge |
| IBIAS | met3 | (270.250, 74.300) to (270.650, 74.700) | 0.4 um square on the right edge |

The LEF gives no direction or use for the pins (the Ports table above does). Its obstructions
cover the rest of the cell on met1 to met4, 0.4 um clear of each pin on its own layer, so a
parent reaches VIN, VSS and VOUT on met4 from above and the three signals on met3 at the right
edge. On met5 it blocks one rectangle, (147.155, 89.250) to (251.155, 153.445), over the VDTC
and the preprocessing stage, whose dummy fill reaches met5; the rest of met5 is free for the
chip's supply grid.

The VDTC and the preprocessing stage carry their own dummy fill: the kit's coarse fill squares
on every metal that its chip fill would add there, mirrored about each matched pair's axis and
tied to VSS, so that the chip's fill cannot land unevenly beside the matched devices. The kit's
finer fill passes can still place squares closer in; a fill exclusion over those cells would
keep them out, but is not drawn (signoff/pending).

## Conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| VREF (sets VOUT) | 1.0 | 1.2 | 1.3 | V |
| load current | 0.1 | | 20 | mA |
| domain capacitance | | 200 | | pF |
| clock | | 10 | | MHz |

Corners: tt (1.8 V, 27 C); ss at 1.62 V, -40 C and 105 C, with high resistor and capacitor
corners; ff at 1.98 V, -40 C and 105 C, with low ones.

## Figures

Every figure below comes from one run unless it names another. **Final run** is `.ci/run` on a
clean clone of 2026-12-22, started 18:29 UTC on commit 0cc9197, which runs `make test` (SIGNOFF
PASS on all eight configurations, 1730 s): every transistor row simulates the whole regulator
from its extraction (Magic, capacitance only, each device's fingers merged into one instance),
and "model" means the real-number model, its parameters from block decks run on that
extraction at the same corner. **Full run** is the earlier `.ci/run` of commit bd916bd (03:13
UTC), on the extracted preprocessing stage and VDTC with the other blocks as schematics; the
tables below that name it have not been rerun on the whole extraction. The worst figure over the
five corners is given with its corner.

| row | limit | worst | where | from | run |
|---|---|---|---|---|---|
| function_tt: cold start at 1 mA, \|VOUT - VREF\| | <= 10 mV | 0.67 mV | tt | whole extraction | final run |
| function: the same at VREF 1.0 and 1.3 V | <= 10 mV | 1.03 mV | ff_hot, VREF 1.3 V | whole extraction | final run |
| error: 1 mA, 20 mismatch samples a corner, started near lock | <= 10 mV | 7.39 mV | ss_hot, sample 14 | whole extraction | final run |
| load_reg: 0.1 to 20 mA | <= 12 mV | 0.74 mV | ff_hot | whole extraction | final run |
| undershoot: 1 to 10 mA in 100 ns | <= 300 mV | 249.5 mV | ss_hot, phase 0 ns | whole extraction | final run |
| overshoot: 10 to 1 mA in 100 ns | <= 300 mV | 244.5 mV | ss_hot, phase 75 ns | whole extraction | final run |
| settle_up: 100 ns averages from 5 us after the step | <= 12 mV | 0.49 mV | ff_hot, phase 0 ns | whole extraction | final run |
| settle_down | <= 12 mV | 0.36 mV | tt, phase 75 ns | whole extraction | final run |
| iq: ground current at 0.1 mA, bias included | <= 40 uA | 31.3 uA | tt | whole extraction | final run |
| startup: VIN ramp 0 to vdd in 2 us, from 15 us on | <= 12 mV | 1.15 mV | ff_hot | whole extraction | final run |
| pm_light: phase margin at 0.1 mA | >= 45 deg | 69.0 deg | ss_cold | model | final run |
| pm_heavy: phase margin at 20 mA | >= 45 deg | 84.2 deg | ss_cold | model | final run |
| undershoot_tt: 1 to 10 mA, typical | <= 300 mV | 208.7 mV | tt, phase 0 ns | whole extraction | final run |
| model_agreement_pct: the model's typical undershoot (204.2 mV) against the transistors' | <= 20 % | 2.1 % | tt | model and whole extraction | final run |
| psrr (stretch): 100 kHz at 10 mA | >= 20 dB | 11.2 dB, unmet | ff_hot | whole extraction | final run |
| undershoot_stretch | <= 200 mV | 249.5 mV, unmet | ss_hot, phase 0 ns | whole extraction | final run |

The step rows cover 1 to 10 mA steps in 100 ns and back; a step across the whole load range in
100 ns is not covered, and no bench of the project runs one. Since a 9 mA step already dips up
to 249.5 mV, a 0.1 to 20 mA step should be expected to dip well past 300 mV.

The project's own configurations, in the final run: each drawn leaf and the whole macro are DRC
clean in the kit's KLayout deck and in Magic's full rules and match their schematics in LVS; the
core's input-referred offset is at most 0.40 mV (ss_hot) against 3 mV; the loop's damping on
transistors (`signoff/loop.toml`), from the ringing after a 10 % load step at VREF 1.0 and
1.3 V, 0.1 and 20 mA, at ss_cold, ss_hot and ff_hot, is at least 57.3 deg of equivalent phase
margin (ss_hot, 0.1 mA, VREF 1.0 V); the error at 0.1 and 20 mA, VREF 1.0 and 1.3 V, 20 samples
at ss_hot, is at most 8.93 mV. Three planted faults are caught: the VDTC's inputs crossed in the
top cell's drawing and schematic (function_tt reads 1200 mV), Cc drawn and entered as one MIM
unit of ten (pm_light_tt reads 22.2 deg; both figures from spot runs of the patched copies), and a via shorting
VINP to VINN in the preprocessing stage (LVS).

The model's phase margin at the three set points (full run):

| corner | 0.1 mA, VREF 1.0 / 1.2 / 1.3 V | 20 mA, VREF 1.0 / 1.2 / 1.3 V | crossover at 0.1 mA, VREF 1.2 V | pre-stage pole, VREF 1.0 / 1.2 V |
|---|---|---|---|---|
| tt | 76.1 / 73.9 / 72.9 deg | 87.0 / 87.2 / 87.2 deg | 270 kHz | 11.2 / 32.0 MHz |
| ss_cold | 71.5 / 72.6 / 71.9 deg | 81.8 / 85.6 / 85.7 deg | 325 kHz | 2.9 / 18.2 MHz |
| ss_hot | 76.8 / 75.6 / 75.1 deg | 87.8 / 88.0 / 88.2 deg | 202 kHz | 12.1 / 27.5 MHz |
| ff_cold | 75.6 / 75.3 / 74.6 deg | 86.1 / 86.8 / 86.7 deg | 329 kHz | 9.2 / 36.6 MHz |
| ff_hot | 78.7 / 76.2 / 75.6 deg | 88.5 / 88.4 / 88.3 deg | 200 kHz | 21.3 / 42.1 MHz |

The model's undershoot agrees with the transistors' at every corner, not only at tt, where the
goal judges it: 174 against 178 mV at ss_cold, 245 against 248 at ss_hot, 166 against 171 at
ff_cold and 243 against 249 at ff_hot, all at phase 0 ns (full run).

The model reads 11-27 deg more at 0.1 mA than the damping-equivalent bounds of the transistors
(48.5-64.5 deg at the same points). The two are different measures: one is the loop gain's phase
at its crossover in a model with a single pre-stage pole, an exact pump charge and a
large-signal pass table; the other fits a second-order loop to a ringing of 0.1-0.3 mV, whose
floor is the light-load creep of the transistors. Both stay above 45 deg at every point; what
the model leaves out that costs the transistors phase at light load is not yet known.

Plots (each PNG names its run in its title):

- `doc/step_worst.png`: the step response at ff_hot, the worst corner of the undershoot row, at
  its worst phase (the commands of `make datasheet-plots`, run on 2026-12-22 before the full
  run, on the same circuits).
- `doc/loadreg.png`: VOUT - VREF over the load range at tt, from the loadcurve bench (the same
  target): +0.41 mV from 0.1 to 20 mA.
- `doc/error_mc.png`: the error distribution of the 200-sample mismatch record at tt and
  ff_cold (`make mc`, 2026-12-21), of the schematics before the cells were drawn: standard
  deviations 2.45 and 2.50 mV, worst -6.59 and -6.72 mV. The drawn macro spreads wider, 3.1-4.2
  mV at VREF 1.0 V (`make error-sweep`, every corner at 0.1, 1 and 20 mA, and `make mc`, 100
  samples at ss_cold, 1 mA; 2026-12-22; Block figures, "The error at VREF 1.0 V over the load
  range"), so a yield read from this plot overstates the macro's.
- `doc/model_loop.png`: the model's loop gain and phase at 0.1 and 20 mA, tt, VREF 1.2 V (the
  model bench run by those commands).
- `doc/function_tt.png` and `doc/step_tt.png`: the typical cold start and step (`make plots`,
  2026-12-22); `doc/revdtc_pre.png` and `doc/revdtc_vdtc.png`: the drawn cells
  (`make layout-png`).

## Changes from the published 65 nm design

The technique follows "A 270-mA Self-Calibrating-Clocked Output-Capacitor-Free LDO With
0.15-1.15V Output Range and 0.183-fs FoM" (Sections II, III-A and IV). revdtc differs from it
as follows, each for the reason given.

- **Supply and thresholds.** 1.62-1.98 V in and 1.0-1.3 V out, where the published design runs
  0.5-1.2 V in and 0.15-1.15 V out. The outputs sit high in the rail, so the rail-to-rail
  complementary preprocessing stage is not needed: two nfet_01v8_lvt followers into
  diode-connected nfet_01v8_lvt loads shift VREF and VOUT to about 0.55-0.75 V with a gain of
  about 0.6, and every device is a 1.8 V one of the kit, its detector inverters skewed to the
  pfet_01v8 threshold.
- **The folded VDTC input.** At VREF 1.0 V and the slow cold corner, an nfet input pair under
  the followers' outputs has no headroom for its tail. The VDTC's input pair is a
  pfet_01v8_lvt pair with its tail from VIN, folded onto nfet mirrors that discharge the timing
  nodes.
- **Overlap pulses in place of a dead zone.** The published VDTC gives no pulse for an input
  below its transition delay, which removes limit cycles but leaves a dead zone that adds to
  the error. In revdtc both UP and DNB run a fixed overlap of about 1 ns past the second
  crossing, as a phase detector's reset delay, so any difference gives a pulse-width
  difference; the up/down current match of the pump keeps the overlap's cost within 0.5 mV.
- **A self-timed reset.** The published VDTC resets its timing nodes for a window set by a
  delay inside its clock generator. revdtc resets them at each CLK rise until both detectors
  read the nodes high again, and then evaluates until CLK falls; a delay on the inverted clock
  holds the reset for at least about 1.5 ns, so that a starved tail cannot cut it to a runt.
- **The pass device sized for 20 mA** (the published design carries 270 mA): 240 fingers of
  5/0.15 um, 20 mA at VG 0.62 V at the slow hot corner, wide enough that VSG moves about 200 mV
  from 1 to 10 mA.
- **Cc and the charge-pump current rescaled** to the smaller gate capacitance and the fixed
  10 MHz clock: Cc 8.1 pF (ten 20 x 20 um MIM units, a coupling of 0.84 over 1.3 pF of gate),
  I_CP about 10 uA each way, for a crossover near 400 kHz (UGBW = K_PRE K_VDTC I_CP fs / Cc).
- **No self-calibrating clock generator and no undershoot compensator.** The clock is a fixed
  10 MHz input, so the loop gain does not rise in steady state and fall in a transient as it
  does there; the undershoot is held by Cc and the pass device's width alone.

## Operation outside the conditions

What the project's own benches show outside the conditions. They run with `signoff sim` (on the
extracted core, the other cells as schematics) and gate nothing. Each was run once, on
2026-12-22, by the command given, then on a copy of signoff/revdtc.toml that held the same
bench entries before they were added to it.

| bench | condition | what it shows | run |
|---|---|---|---|
| clockstop | CLK held low for 5.05 us (50 cycles) while locked, then restarted on its grid | VOUT drifts 0.23 mV (0.1 mA) and 0.21 mV (1 mA) at tt, 1.6 and 3.2 mV at ff_hot, with the gate charge held; after the restart the worst error is 1.0-1.1 mV at tt and 3.5-4.1 mV at ff_hot, and VOUT never leaves 12 mV | `signoff sim signoff/revdtc.toml clockstop --corner tt --at iload0_ma=0.1,1` (and `--corner ff_hot`) |
| vinsag | at 10 mA, VIN falls in 1 us to 1.2 V (into dropout), stays 3 us, returns in 1 us | VOUT falls to 0.858 V (342 mV below VREF) at tt; the loop drives VG to VSS meanwhile, so VOUT overshoots by 434 mV (1.634 V) as VIN returns, and is back within 12 mV 1.7 us after VIN; at ss_hot (1.62 V) 243 mV down, 300 mV up, 2.1 us | `signoff sim signoff/revdtc.toml vinsag --corner tt` (and `--corner ss_hot`) |
| vrefrange | VREF 0.9 and 1.4 V, 1 mA, started near lock | the loop locks at both: \|VOUT - VREF\| 0.76 mV (0.9 V) and 0.001 mV (1.4 V) at tt, 0.53 and 0.37 mV at ss_cold; nothing below 0.9 V or above 1.4 V was run | `signoff sim signoff/revdtc.toml vrefrange --corner tt --at vref=0.9,1.4` (and `--corner ss_cold`) |

A domain that can see its supply sag into dropout should expect the overshoot on the return;
a floor on VG, or UP pulses blocked near VSS, would cut it and is not built.
