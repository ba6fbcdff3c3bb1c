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

RESULTS_TABLE

Every figure above is from transistor-level schematics with estimated wire loads; nothing is
drawn or extracted yet, and the model rows wait for the model. The open items, each with its
reason, are in `signoff/pending`, which `make test` prints.

## Commands

| command | what it does |
|---|---|
| `make sim` | the function bench at typical: cold start at 1 mA, prints `err_mv` |
| `make test` | the measurement tests, then `signoff run` on each configuration in `signoff/`, then `signoff/pending` |
| `make bench B=step C=ss_hot` | one bench at one corner (benches and corners are listed on a wrong name) |

`make test` is the test command that CI runs (`.ci/run`). The whole sign-off takes about
RUN_MINUTES minutes on 8 cores.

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

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, and the top `revdtc` |
| `benches/` | plain ngspice decks, one a bench; `measure.tcl` and `post.tcl`, the measurements every bench uses |
| `signoff/` | `revdtc.toml`, the locked `revdtc.limits.toml` copy, `pending` |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `docs/` | `review.md` (the plan's review findings and their tests), `design-notes.md` |
| `tools/` | the Tcl behind the make targets |

## Known issues

KNOWN_ISSUES
