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

## First commands

`make sim` runs the main job at typical: a cold start at 1 mA on the whole regulator's
extraction, printing `err_mv`, the output error |VOUT - VREF| at the end, at VREF 1.2 V and at
both ends of the VREF range. On a fresh clone it first draws the layout and extracts it (about
20 s), then simulates for about 2 minutes; later runs reuse the extraction until a layout
script or a schematic changes. `make test` is what CI runs (`.ci/run`): the tests of the
measurements and of the model, the model bench, the layout, its extraction and the whole
sign-off. Its last lines give each configuration's verdict; only `SIGNOFF PASS` is signed off.

## Results

The whole regulator is drawn (`make layout`: five leaf cells and the top cell `revdtc`, with
its GDS and LEF in build/layout) and every row runs on the extraction of the whole macro, the
top cell's routing, the output strap and the sense tap included. On that extraction, single
benches at single corners of 2026-12-22 (spot runs, doc/design_review.rst) read: undershoot
249.6 mV and overshoot 241.8 mV at ff_hot, settling within 0.5 mV; the 0.1 mA error 6.74 mV at
worst over 20 samples at ff_hot (13.2 mV before the pump was redrawn); start-up 1.24 mV at
ss_cold; ground current 30.3 uA at tt; loop damping at least 58.5 deg at ff_hot; the model's
margins 74.4 and 87.3 deg at tt. The table below is the last full run, on the extracted core
with the other blocks as schematics.

Every row is judged by `signoff run` in `make test`, the command that CI runs. The run named
**full run** below is `.ci/run` on a clean clone of 2026-12-22, started at 03:13 UTC on commit
bd916bd, which runs `make test` (SIGNOFF PASS on all three configurations). The model's figures
come from the real-number model, its parameters from block decks run on the same netlists at the
same corner. Its transistor rows simulate the preprocessing stage and the
VDTC from their extracted layouts (Magic, capacitance only, with the parallel fingers of each
device merged into one instance by `make extract`), and the bias, charge pump and pass cell as
schematics with estimated wire loads; "extracted core" below means that mix. The worst figure
over the five corners is given with the place where it falls. The **schematic error run** is
`signoff sim signoff/revdtc.toml error --schematic`, the same 20 seeds a corner on the
schematics alone, of 2026-12-21.

| row | limit | worst figure | where | from | run |
|---|---|---|---|---|---|
| function_tt: cold start at 1 mA, \|VOUT - VREF\| | <= 10 mV | 0.12 mV | tt | extracted core | full run |
| function: the same at VREF 1.0 and 1.3 V | <= 10 mV | 1.02 mV | ff_hot, VREF 1.0 V | extracted core | full run |
| error: 1 mA, 20 mismatch samples a corner, started near lock | <= 10 mV | 6.81 mV | tt, sample 7 | extracted core | full run |
| error, the same seeds | <= 10 mV | 6.79 mV | ss_cold, sample 11 | schematic | schematic error run |
| load_reg: 0.1 to 20 mA | <= 12 mV | 1.96 mV | ff_hot | extracted core | full run |
| undershoot: 1 to 10 mA in 100 ns | <= 300 mV | 249 mV | ff_hot, phase 0 ns | extracted core | full run |
| overshoot: 10 to 1 mA in 100 ns | <= 300 mV | 244 mV | ss_hot, phase 62.5 ns | extracted core | full run |
| settle_up: 100 ns averages from 5 us after the step | <= 12 mV | 0.65 mV | ff_hot, phase 62.5 ns | extracted core | full run |
| settle_down | <= 12 mV | 0.32 mV | tt, phase 50 ns | extracted core | full run |
| iq: ground current at 0.1 mA, bias included | <= 40 uA | 27.7 uA | tt | extracted core | full run |
| startup: VIN ramp 0 to vdd in 2 us, from 15 us on | <= 12 mV | 0.55 mV | ff_hot | extracted core | full run |
| pm_light: phase margin at 0.1 mA | >= 45 deg | 72.6 deg | ss_cold | model | full run |
| pm_heavy: phase margin at 20 mA | >= 45 deg | 85.6 deg | ss_cold | model | full run |
| undershoot_tt: 1 to 10 mA, typical | <= 300 mV | 208 mV | tt, phase 0 ns | extracted core | full run |
| model_agreement_pct: the model's typical undershoot (203 mV) against the transistors' | <= 20 % | 2.3 % | tt, phase 0 ns | model and extracted core | full run |
| psrr (stretch): 100 kHz at 10 mA | >= 20 dB | 9.4 dB, unmet | ss_hot | extracted core | full run |
| undershoot_stretch | <= 200 mV | 249 mV, unmet | ff_hot, phase 0 ns | extracted core | full run |

The step rows are the worst over eight clock phases (0 to 87.5 ns after a clock rise); the
phase is given with the corner. The project's own configurations add two things. The core
alone (`signoff/core.toml`) is DRC clean in the kit's KLayout deck and in Magic's full rules,
matches its schematic in LVS, and holds its input-referred offset within 0.28 mV (ss_cold;
0.18 mV on the schematic) against 3 mV at every corner (SIGNOFF PASS, full run). The loop's
damping on transistors (`signoff/loop.toml`), read from the ringing after a 10 % load step at
VREF 1.0 and 1.3 V, 0.1 and 20 mA, at ss_cold, ss_hot and ff_hot, is at least 48 deg of
equivalent phase margin (ff_hot, 0.1 mA, VREF 1.3 V) against 45 deg, and at least 52 deg at
ss_cold, VREF 1.0 V, 0.1 mA (SIGNOFF PASS, full run; the same point read 58 deg on the
unmerged extraction the same day, as its ring of 0.1-0.3 mV is the size of the light-load
creep: doc/blocks.md).

On the error row the schematic and the extracted core spread alike (a standard deviation of
2.1-2.5 mV on the schematic and 2.2-2.6 mV on the extracted core at every corner); their worst
samples differ because the two netlists hold other device instances, which draw other values
from the same seeds (doc/blocks.md). The
200-sample mismatch record of `make mc` and every block's figures, at the corners and at the
crossings of the ranges, are in `doc/blocks.md`.

The waveforms of the typical function and step benches, on the extracted core, are in
`doc/function_tt.png` and `doc/step_tt.png` (`make plots`, 2026-12-22); the drawn cells are in `doc/revdtc_pre.png` and
`doc/revdtc_vdtc.png` (`make layout-png`). The datasheet, `doc/datasheet.md`, holds the
model's phase margins at every corner and set point beside the transistors' damping, the main
curves, the changes from the published design and what the project's benches show outside the
conditions. `signoff/pending`, which `make test` prints, holds no open row today; its comments
list the stretch rows that stay unmet and the budgets of the plan that are missed.

## Commands

| command | what it does |
|---|---|
| `make sim` | the function bench at typical: cold start at 1 mA, prints `err_mv`; like every target that simulates, it first builds the cells' GDS and merged extraction where they are missing or older than their layout scripts, schematics, `signoff/top.toml` or `tools/merge_fingers.tcl`, and reuses them otherwise |
| `make test` | the measurement, merge, plot and model-bench tests, the model's own tests (`make test-model`), the chip team's model bench (`make model`), `make layout`, `make extract`, then `signoff run` on each configuration in `signoff/` in three batches, each batch at the same time (core.toml; pass, cp, bias and top; loop, loadrange and revdtc), then `signoff/pending` |
| `make test-model` | the real-number model's own tests in Icarus: the loop against the closed form of the published design's Section IV, each of K_PRE, K_VDTC, I_CP, fs and Cc doubled in turn, the pass table, the pulse charge, the parameter reader |
| `make model` | the model alone for the chip team (`model/tb_chip.sv` on `model/params/tt.txt`): start-up, both load steps and a VREF change, each figure beside its limit; fails on a miss or an unknown output |
| `make model-params` | reruns the model bench's block decks at tt (on the extraction, built where needed) and writes `model/params/tt.txt` |
| `make layout` | runs every Magic script in `layout/`, whatever the timestamps: the five leaves, then the top `revdtc` from their GDS, into `build/layout/*.gds` and `build/layout/revdtc.lef` |
| `make extract` | remakes the layout, then Magic's extraction of the six drawn cells (`signoff extract`), whatever the timestamps, with each device's parallel fingers merged into one instance, into `build/extracted/*.merged.spice`, the netlists the sign-off simulates |
| `make layout-png` | draws the six cells, the top `revdtc` included, to `doc/*.png` from their GDS, built where needed (needs the klayout module, `PYTHON_EXE`) |
| `make bench B=step C=ss_hot` | one bench at one corner, on the extraction, built where needed (benches and corners are listed on a wrong name) |
| `make plots` | reruns the typical function and step benches (on the extraction, built where needed) and redraws the two PNG plots in `doc/` |
| `make datasheet-plots` | reruns the step bench at ff_hot, the load curve and the model bench at tt (on the extraction, built where needed), and draws the datasheet's plots in `doc/` from them and from the `make mc` record in `build/mc` |
| `make crossings` | each block's bench at the crossings of the ranges, on the schematics (`tools/crossings.toml` lists no layout), outside CI, into `build/crossings/` |
| `make mc` | the error bench at 1 mA, outside CI, on the extraction (built where needed): 200 mismatch samples at tt and ff_cold into `build/mc/`, then 100 at VREF 1.0 V and ss_cold into `build/mc_vref1.0/`, each summarised in its `mc.md` (`MC_SAMPLES`, `MC_LOW_SAMPLES` and `MC_JOBS` change the counts and cores) |
| `make error-sweep` | the error bench at VREF 1.0 V, 0.1, 1 and 20 mA, 20 mismatch samples a point at every corner, outside CI, on the extraction (built where needed), summarised in `build/sweep/mc.md` |

`make test` is the test command that CI runs (`.ci/run`). The full run took 26 minutes on 8 cores
(1572 s in all, 1466 s of it the sign-off, as `make test` prints it). `.ci/run` on the next
commit, 6efa6e9 (2026-12-22, 03:42 UTC; docs and the test files' shared checks), gave the same
figures and SIGNOFF PASS on all three configurations in 1644 s.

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
- Magic 8.3 with the kit's device generators, netgen and KLayout, which `signoff` runs for DRC,
  LVS and extraction; KLayout's Python module, for `make layout-png` only.
- Icarus Verilog 13 (`iverilog -g2012`, `vvp`), for the model.
- gnuplot (Debian's `gnuplot-nox`), for the plots and the plot tests.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top `revdtc` |
| `model/` | the real-number SystemVerilog model `revdtc.sv`, its benches (`tb_pm.sv`, `tb_step.sv`, `tb_chip.sv`), their measurements (`revdtc_meas.sv`), and `params/tt.txt`, the typical parameter file that the model bench generated |
| `benches/` | plain ngspice decks, one a bench; `measure.tcl` and `post.tcl`, the measurements every bench uses; `model.tcl`, the model bench, with its block decks in `benches/model/` |
| `layout/` | one Magic Tcl script a drawn cell: the five leaves (`revdtc_bias.tcl`, `revdtc_pre.tcl`, `revdtc_vdtc.tcl`, `revdtc_cp.tcl`, `revdtc_pass.tcl`) and the top `revdtc.tcl` |
| `signoff/` | `revdtc.toml` with the locked `revdtc.limits.toml` copy (every row of the specification), `core.toml`, `pass.toml`, `cp.toml` and `bias.toml` (each drawn leaf alone), `top.toml` (the whole macro's DRC, LVS, LEF and output strap), `loop.toml` (loop damping), `loadrange.toml` (the error at the ends of the load range), `pending` |
| `tests/` | tests of the measurements and of the finger merge, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `doc/` | `datasheet.md`, `design_review.rst` (review findings and their tests), `blocks.md` (block figures), `design-notes.md`, plots and layout pictures |
| `tools/` | the Tcl behind the make targets (`merge_fingers.tcl` and `datasheet_plots.tcl` among them), `crossings.toml`, and `layout_png.py` |

## Known issues

Dated 2026-12-22.

- When VIN sags into dropout (1.2 V at 10 mA) and returns, VOUT overshoots by 434 mV at tt
  (300 mV at ss_hot) and is back within 12 mV 1.7-2.1 us after VIN: while VIN is low the loop
  drives VG down to VSS (vinsag bench, outside the conditions; doc/datasheet.md).
- The model holds its parameters at one VIN, VREF and the nominal 1 uA bias: IBIAS only
  enables its core (below 0.5 uA no pulse), a start-up from a VIN ramp is outside it, and its
  pump loses current only in the last 50 mV to either rail, where the block keeps 77-94 % of
  its current 150 mV from them.
- The VDTC's matched parts have neither a fill exclusion nor symmetric dummy fill yet
  (signoff/pending): Magic's fill-block layers read back as obstruction in the extraction.
- The macro is 270.65 x 177.2 um, with about 80 x 100 um empty at its lower left, since the
  bias block (176.6 x 60.5 um) spans the column beside the pass cell.
- The sign-off on the whole extraction took 3735 s (62 minutes) on 8 cores in the CI run of
  2026-12-22 (commit 72f13c8), against the 30 minute aim: 171 transistors against about 110
  before, two runs for each loop-damping point and the load-range rows.
- Both circuit faults (swapped_vdtc_inputs, small_cc) patch schematics, which the whole
  extraction no longer simulates; they must be redrawn into the layout scripts (signoff/pending).
- The error at 20 mA, ss_hot, VREF 1.0 V reads 10.31 mV at one of 20 samples (row error_heavy of
  signoff/loadrange.toml, the same CI run); at 0.1 mA, ff_hot, it reads at most 6.74 mV.
- The VIN pin rail lies over the pass cell's own VIN strip, so VIN has no strap of its own; the
  cell's inner VIN metal is not extracted (capacitance only), about 1 mV at 20 mA by estimate out
  of the 0.32 V of headroom at 1.62 V and VREF 1.3 V.
- Supply rejection at 100 kHz is 9.4-14.6 dB against the 20 dB stretch row. With VG tied to
  VOUT by Cc, the output follows VIN until the loop acts, so rejection is about \|1 + T\| at
  100 kHz; a feed-forward from VIN to VG is the planned remedy.
- The undershoot over eight clock phases reaches 249 mV at ff_hot and ss_hot against the
  200 mV stretch row (the binding 300 mV holds).
- The VDTC draws 18.0-22.5 uA on the extracted core (13.0-16.0 uA on its schematic) against
  its 12 uA block budget. The folded mirrors carry the timing-node recharge, and the drawn
  logic wiring (about 240 fF) adds its own. The ground current is still 27.7 uA against 40 uA.
- On the extracted core the first UP edge comes 25.7 ns after the clock edge at ss_cold, 0.7 ns
  past the plan's 25 ns budget; 24.3 ns of the evaluation remain for the pulses.
- At 0.1 mA and at the hot corners, VOUT creeps by about 1.5 mV over several microseconds and
  drops back, with or without a load step. At ff_hot, VREF 1.0 V and 0.1 mA it settles about
  6 mV above VREF with no mismatch (a schematic run); no row covers that point. The pump's net
  charge with VG near VIN is the first suspect.
- At VREF 1.0 V and ss_cold the preprocessing stage runs at 0.23 uA, and its output pole falls
  to 2.9 MHz (the model bench's pre deck). The loop's damping there reads at least 52 deg on the
  extracted core, and the model, which carries the pole, gives 71.5 deg of phase margin at
  0.1 mA (a trial run of the model bench at ss_cold, 2026-12-22).
- At the fast-hot crossing at 1.62 V the VDTC's gain is 0.11 ns/mV against about 0.3 planned.
- Copies made with m= on a kit device draw about the mismatch of one unit, so the pass cell,
  the pump units and the VDTC tail (schematic) are simulated with more mismatch than a real
  array has. The drawn fingers of the extracted core are merged into one device with `m` and
  `mult`, from which the kit's model draws the mismatch of the whole device.
