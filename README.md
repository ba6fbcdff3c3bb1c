# revdtc

revdtc is an output-capacitor-free low-dropout regulator IP for SKY130. It supplies a 1.2 V
logic domain from the 1.8 V rail, 0.1 to 20 mA into 200 pF of domain capacitance, with an
untrimmed output error within 10 mV. Its error amplifier is a voltage-difference-to-time
converter (VDTC) clocked at a fixed 10 MHz: each cycle it turns the difference between VREF and
VOUT into UP or DNB pulses whose width difference is proportional to the error, and a
charge pump turns the pulses into charge on the pass-device gate VG. A coupling capacitor Cc
from VOUT to VG feeds output steps straight back to the gate. The technique follows "A 270-mA
Self-Calibrating-Clocked Output-Capacitor-Free LDO With 0.15-1.15V Output Range and 0.183-fs
FoM" (Park and Jeon, IEEE Transactions on VLSI Systems, 2022), Sections II and III-A, without
its clock generator and undershoot compensator.

```
 IBIAS 1 uA --[bias]--NB NC PB PC--------------+
                 |                             |
                 PT (own leg)                  v
 VREF --+        v                          [cp]--VG--[pass]--+--> VOUT --> load
        [pre]--VINP, VINN-->[vdtc]--UP, DNB-->                 ^   Cc    |
 VOUT --+                     ^                                 +---||----+
                             CLK 10 MHz
```

## Results

All rows are judged by `signoff run signoff/revdtc.toml` (run of 2026-12-21, the command that
`make test` and CI run), on transistor-level schematics with estimated wire loads, at the five
corners below; the worst figure and where it falls are given.

| row | limit | worst figure | where | from |
|---|---|---|---|---|
| function_tt: cold start at 1 mA, \|VOUT - VREF\| | <= 10 mV | 0.33 mV | tt | schematic |
| function: the same at VREF 1.0 and 1.3 V | <= 10 mV | 1.12 mV | ss_hot, VREF 1.0 V | schematic |
| error: 1 mA, 20 mismatch samples a corner, started near lock | <= 10 mV | 7.59 mV | ff_cold, sample 11 | schematic |
| load_reg: 0.1 to 20 mA | <= 12 mV | 2.29 mV | ff_hot | schematic |
| undershoot: 1 to 10 mA in 100 ns | <= 300 mV | 242 mV | ss_hot | schematic |
| overshoot: 10 to 1 mA in 100 ns | <= 300 mV | 235 mV | ss_hot | schematic |
| settle_up: 100 ns averages from 5 us after the step | <= 12 mV | 1.09 mV | ff_hot | schematic |
| settle_down | <= 12 mV | 0.64 mV | ff_hot | schematic |
| iq: ground current at 0.1 mA, bias included | <= 40 uA | 23.5 uA | tt | schematic |
| startup: VIN ramp 0 to vdd in 2 us, from 15 us on | <= 12 mV | 1.41 mV | ss_hot | schematic |
| pm_light, pm_heavy: phase margin at 0.1 and 20 mA | >= 45 deg | not measured | | model, not built |
| undershoot_tt: 1 to 10 mA, typical | <= 300 mV | 200 mV | tt | schematic |
| model_agreement_pct: the model's typical undershoot against the transistors' | <= 20 % | not measured | | model, not built |
| psrr (stretch): 100 kHz at 10 mA | >= 20 dB | 10.5 dB, unmet | ff_hot | schematic |
| undershoot_stretch | <= 200 mV | 242 mV, unmet | ss_hot | schematic |

Typical figures from the same run: undershoot 200 mV, overshoot 189 mV, load regulation
0.38 mV, psrr 13.4 dB. The core bench (`signoff sim signoff/revdtc.toml core --corner C
--at vref=V`, 2026-12-21) gives the preprocessing stage and VDTC together a gain of 0.12 to
0.26 ns of pulse-width difference per mV of output error, a first crossing 12.7 to 22.7 ns
after the clock edge, and the right pulse sign at +-0.5 mV at every corner and VREF. The
waveforms of the typical function and step benches are in `doc/function_tt.png` and
`doc/step_tt.png` (made by `make plots`).

Every figure above is from transistor-level schematics with estimated wire loads; nothing is
drawn or extracted yet, and the model rows wait for the model. The open items, each with its
reason, are in `signoff/pending`, which `make test` prints.

## Commands

| command | what it does |
|---|---|
| `make sim` | the function bench at typical: cold start at 1 mA, prints `err_mv` |
| `make test` | the measurement tests, then `signoff run` on each configuration in `signoff/`, then `signoff/pending` |
| `make bench B=step C=ss_hot` | one bench at one corner (benches and corners are listed on a wrong name) |
| `make plots` | reruns the typical function and step benches and redraws the two PNG plots in `doc/` |

`make test` is the test command that CI runs (`.ci/run`). The whole sign-off took 8 to 9
minutes on 8 cores in the runs of 2026-12-21 (476-554 s, as `make test` prints it).

## Ports

| name | direction | domain | description |
|---|---|---|---|
| VIN | supply | 1.62-1.98 V | input rail, also the pass-device source |
| VSS | supply | 0 V | ground |
| VREF | input | 1.0-1.3 V | output set point, high impedance (a follower gate) |
| CLK | input | VIN | 10 MHz, 50 % clock; high evaluates, low resets the VDTC |
| IBIAS | input | VIN | 1 uA reference current into the cell |
| VOUT | output | VREF | regulated output; sensed at the cell |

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

## Tools

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at every
  corner and mismatch sample and holds each figure to the specification. Only its last line
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still failing is listed
  in `signoff/pending`.
- ngspice 45 with the sky130A kit under `$PDK_ROOT`, Tcl 8.6 (`tclsh`), GNU make.
- gnuplot, for `make plots` only (Debian's `gnuplot-nox`).

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top `revdtc` |
| `benches/` | plain ngspice decks, one a bench; `measure.tcl` and `post.tcl`, the measurements every bench uses |
| `signoff/` | `revdtc.toml`, the locked `revdtc.limits.toml` copy, `pending` |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `doc/` | `review.md` (the plan's review findings and their tests), `blocks.md` (block figures), `design-notes.md`, two plots |
| `tools/` | the Tcl behind the make targets |

## Known issues

Dated 2026-12-21.

- The real-number model does not exist yet, so the phase-margin rows and the model's agreement
  with the transistors are not measured.
- Nothing is drawn: the preprocessing stage and the VDTC come first, with DRC, LVS and the error
  row on the extracted core.
- Supply rejection at 100 kHz is 10.5-16.4 dB against the 20 dB stretch row. With VG tied to
  VOUT by Cc, the output follows VIN until the loop acts, so rejection is about \|1 + T\| at
  100 kHz; a feed-forward from VIN to VG is the planned remedy.
- The undershoot is 242 mV at ss_hot against the 200 mV stretch row (the binding 300 mV holds).
- The VDTC draws 14-18 uA against its 12 uA block budget, because the folded mirrors also
  carry the timing-node recharge. The ground current is still 23.5 uA against 40 uA. Block
  figures, with the runs that made them, are in `doc/blocks.md`.
- At VREF 1.0 V and ss_cold the preprocessing stage runs at 0.23 uA, and its output settles
  into the VDTC pair in 291 ns (a pole near 2.5 MHz). The function row holds there (0.20 mV),
  but the model's phase margin should be checked at that point.
- The charge pump's net charge per cycle reaches 4.2 fC at ss_hot with VG 0.3 V below VIN, against a
  2 fC block budget (sub-threshold creep of the switched stack nodes). The error row still holds.
- The worst error sample is 7.59 mV against 10 mV; the same mismatch sample is the worst at
  every corner.
- The VDTC recharges its timing nodes after each CLK rise rather than through the CLK-low half
  as first planned; that change still waits for its design review.
- Copies made with m= on a kit device draw about the mismatch of one unit, so the pass cell,
  the pump units and the VDTC tail are simulated with more mismatch than a real array has.
