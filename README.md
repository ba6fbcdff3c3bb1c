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
its GDS and LEF in build/layout), and every row runs on the extraction of the whole macro
(Magic, capacitance only, each device's parallel fingers merged into one instance by `make
extract`), the top cell's routing, the output strap and the sense tap included. The table is
the **final run**: `.ci/run` on a clean clone of commit 0cc9197, with a read-only copy of the
shared folder beside it and an empty HOME, started 18:29 UTC on 2026-12-22. It runs `make
test`, which ended SIGNOFF PASS on all eight configurations in 1730 s (28.8 minutes) on
8 cores, 1663 s of it the sign-off; in its first four minutes a 2-core mismatch run of `make
mc`'s command finished beside it. The model's figures come from the real-number
model, its parameters from block decks run on the same extraction at the same corner. The worst
figure over the five corners is given with the place where it falls; the step rows are the worst
over eight clock phases (0 to 87.5 ns after a clock rise).

| row | limit | worst figure | where | from |
|---|---|---|---|---|
| function_tt: cold start at 1 mA, \|VOUT - VREF\| | <= 10 mV | 0.67 mV | tt | whole extraction |
| function: the same at VREF 1.0 and 1.3 V | <= 10 mV | 1.03 mV | ff_hot, VREF 1.3 V | whole extraction |
| error: 1 mA, 20 mismatch samples a corner, started near lock | <= 10 mV | 7.39 mV | ss_hot, sample 14 | whole extraction |
| load_reg: 0.1 to 20 mA | <= 12 mV | 0.74 mV | ff_hot | whole extraction |
| undershoot: 1 to 10 mA in 100 ns | <= 300 mV | 249.5 mV | ss_hot, phase 0 ns | whole extraction |
| overshoot: 10 to 1 mA in 100 ns | <= 300 mV | 244.5 mV | ss_hot, phase 75 ns | whole extraction |
| settle_up: 100 ns averages from 5 us after the step | <= 12 mV | 0.49 mV | ff_hot, phase 0 ns | whole extraction |
| settle_down | <= 12 mV | 0.36 mV | tt, phase 75 ns | whole extraction |
| iq: ground current at 0.1 mA, bias included | <= 40 uA | 31.3 uA | tt | whole extraction |
| startup: VIN ramp 0 to vdd in 2 us, from 15 us on | <= 12 mV | 1.15 mV | ff_hot | whole extraction |
| pm_light: phase margin at 0.1 mA | >= 45 deg | 69.0 deg | ss_cold | model |
| pm_heavy: phase margin at 20 mA | >= 45 deg | 84.2 deg | ss_cold | model |
| undershoot_tt: 1 to 10 mA, typical | <= 300 mV | 208.7 mV | tt, phase 0 ns | whole extraction |
| model_agreement_pct: the model's typical undershoot (204.2 mV) against the transistors' | <= 20 % | 2.1 % | tt | model and whole extraction |
| psrr (stretch): 100 kHz at 10 mA | >= 20 dB | 11.2 dB, unmet | ff_hot | whole extraction |
| undershoot_stretch | <= 200 mV | 249.5 mV, unmet | ss_hot, phase 0 ns | whole extraction |

The project's own configurations, in the same run:

| configuration | what it holds | worst figure | where |
|---|---|---|---|
| core.toml | the drawn preprocessing stage and VDTC: input-referred offset <= 3 mV | 0.40 mV | ss_hot |
| pass.toml | the drawn pass cell's drain current at VG 0.15 V, 1.62 V in, VOUT 1.3 V: >= 20 mA | 43.5 mA | ss_cold |
| cp.toml | the drawn pump's net charge a cycle, mid-range and 0.2 V from either rail: <= 2 fC | 1.70 fC | ff_cold |
| bias.toml | the drawn bias block's start-up after a 2 us ramp <= 4 us; its lines within 10 % | 3.36 us; 8.6 % | ss_cold |
| top.toml | the output strap's drop at 20 mA <= 1 mV; the macro's DRC, LVS and LEF | 0.27 mV | ss_hot |
| loop.toml | loop damping, equivalent phase margin at least, 0.1 and 20 mA, VREF 1.0 and 1.3 V: >= 45 deg | 57.3 deg (0.1 mA), 70.1 deg (20 mA) | ss_hot, VREF 1.0 V; ss_cold, VREF 1.0 V |
| loadrange.toml | error_light and error_heavy, \|VOUT - VREF\| at 0.1 and 20 mA, VREF 1.0 and 1.3 V, 20 samples: <= 10 mV | 8.50 mV (0.1 mA), 8.93 mV (20 mA) | ss_hot, VREF 1.0 V, sample 14 |

Each drawn cell and the whole macro are DRC clean in the kit's KLayout deck and in Magic's full
rules and match their schematics in LVS. The three planted faults are caught: the VDTC's inputs
crossed in the top cell's drawing fail function_tt, one MIM unit drawn for Cc's ten fails
pm_light_tt, and a via shorting VINP to VINN in the preprocessing stage fails its LVS.

The error spread at VREF 1.0 V, over the load range and every corner, and the 100-sample records
of `make mc` are in doc/blocks.md, with every block's figures at the corners and at the crossings
of the ranges. The datasheet, doc/datasheet.md, holds the main curves, the macro's drawing and
pins, the changes from the published design and what the benches show outside the conditions.
`signoff/pending`, which `make test` prints, holds one open row, the fill exclusion that a tool
keeps out; its comments list the stretch rows that stay unmet and the budgets of the plan that
are missed.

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

`make test` is the test command that CI runs (`.ci/run`). The final run took 1730 s on 8 cores,
1663 s of it the sign-off, as `make test` prints it.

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

- The error spreads with a standard deviation of 3.1-4.0 mV at VREF 1.0 V (every corner and
  load, 20 samples a point) against the architecture's 2.5 mV; the worst of those 300 samples
  is 8.93 mV, and at ss_cold, 1 mA, two of 100 samples miss 10 mV (+10.83 mV at worst; `make
  error-sweep` and `make mc`, doc/blocks.md). The VDTC's input pair, multiplied at VOUT by
  K_PRE's 0.53-0.60 at that VREF, and the charge pump's up and down currents, each spread 17 %
  and acting over the overlap, are the sources; cutting the pump's spread is the next step.
- When VIN sags into dropout (1.2 V at 10 mA) and returns, VOUT overshoots by 434 mV at tt
  (300 mV at ss_hot) and is back within 12 mV 1.7-2.1 us after VIN: while VIN is low the loop
  drives VG down to VSS (vinsag bench, outside the conditions; doc/datasheet.md).
- The model holds its parameters at one VIN, VREF and the nominal 1 uA bias: IBIAS only
  enables its core (below 0.5 uA no pulse), a start-up from a VIN ramp is outside it, and its
  pump loses current only in the last 50 mV to either rail, where the block keeps 77-94 % of
  its current 150 mV from them.
- The VDTC and the preprocessing stage draw their own dummy fill, tied to VSS; a fill exclusion
  over them, which would keep the kit's finer fill passes out too, is not drawn, since Magic's
  fill-block layer read back as obstruction in the extraction (signoff/pending, a 'tool:' row).
  The fill adds about 9 fF to each timing node, and the first UP edge comes 30.0 ns after
  the clock edge at ss_cold (core bench, final run) against the plan's 25 ns budget.
- The macro is 270.65 x 177.2 um, with about 80 x 100 um empty at its lower left, since the
  bias block (176.6 x 60.5 um) spans the column beside the pass cell.
- The loop's light-load damping is a lower bound set by the floor that the two runs' pump limit
  cycles leave: at ss_cold, VREF 1.3 V, 0.1 mA it read 41.7 deg with the overlap delay at L 2
  and 64.8 deg at L 3 (design-notes.md), so a small change of the VDTC can move it across 45 deg.
- The VIN pin rail lies over the pass cell's own VIN strip, so VIN has no strap of its own; the
  cell's inner VIN metal is not extracted (capacitance only), about 1 mV at 20 mA by estimate out
  of the 0.32 V of headroom at 1.62 V and VREF 1.3 V.
- Supply rejection at 100 kHz is 11.2-15.6 dB against the 20 dB stretch row. With VG tied to VOUT by
  Cc, the output follows VIN until the loop acts, so rejection is about \|1 + T\| at 100 kHz; a
  feed-forward from VIN to VG is the planned remedy.
- The undershoot over eight clock phases reaches 249.5 mV at ss_hot against the 200 mV stretch row (the
  binding 300 mV holds).
- The VDTC draws 18.0-22.5 uA on its extraction before the fill (13.0-16.0 uA on its schematic,
  doc/blocks.md) against its 12 uA block budget. The folded mirrors carry the timing-node
  recharge, and the drawn logic wiring adds its own. The ground current is 31.3 uA against 40 uA
  (final run).
- At 0.1 mA and at the hot corners, VOUT creeps by about 1.5 mV over several microseconds and
  drops back, with or without a load step. The pump's net charge with VG near VIN is the first
  suspect.
- At VREF 1.0 V and ss_cold the preprocessing stage runs at 0.23 uA, and its output pole falls
  to 2.9 MHz (the model bench's pre deck). The loop's damping there reads at least 57.4 deg
  (final run), and the model, which carries the pole, gives 71.5 deg of phase margin at 0.1 mA
  (a trial run of the model bench at ss_cold, 2026-12-22).
- At the fast-hot crossing at 1.62 V the VDTC's gain is 0.11 ns/mV against about 0.3 planned.
- Copies made with m= on a kit device draw about the mismatch of one unit, so schematics with
  m= copies are simulated with more mismatch than a real array has. The drawn fingers of the
  extraction are merged into one device with `m` and `mult`, from which the kit's model draws
  the mismatch of the whole device.
