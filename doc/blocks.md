# Block figures

Each block has its own bench, loaded by its next stage. The tables give the figures of the
current schematics at the five corners, and for the drawn VDTC and core the extracted layout
beside its schematic. No row of the specification judges them; they back the
budgets of the architecture and the notes in design-notes.md.

Runs: `signoff sim signoff/revdtc.toml BENCH --corner C` (the preprocessing stage with
`--at vref=1.0,1.2,1.3`), 2026-12-21, one run a bench and corner. Mismatch figures come from
the same command with `--samples N` at tt, as named.

## Bias (bench bias)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bias current from VIN, reference included (uA) | 3.52 | 3.51 | 3.51 | 3.55 | 3.53 |
| VDTC tail replica current (uA) | 7.94 | 7.90 | 7.93 | 7.95 | 7.97 |
| start-up from a 1 us VIN ramp (us) | 5.58 | 5.57 | 6.99 | 4.39 | 5.75 |

Budget: 4 uA. Start-up is the time at which every line is within 10 mV of its final value, the
average over 18-20 us. The start-up row is from a rerun of 2026-12-21 with the bench lengthened
from 8 to 20 us, since NC, the slowest line, was still 9 mV from its final value at 8 us when hot
(the 8 us bench read 5.32, 5.28, 5.74, 4.38 and 5.48 us).

## Preprocessing stage (bench pre)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VINP at VREF 1.0 / 1.2 / 1.3 V (V) | 0.543 / 0.670 / 0.739 | 0.516 / 0.632 / 0.697 | 0.565 / 0.694 / 0.764 | 0.526 / 0.649 / 0.717 | 0.580 / 0.714 / 0.786 |
| K_PRE at VREF 1.2 V | 0.674 | 0.623 | 0.681 | 0.659 | 0.703 |
| current at VREF 1.0 / 1.2 / 1.3 V (uA) | 1.24 / 4.88 / 7.98 | 0.23 / 2.08 / 4.44 | 1.83 / 5.33 / 7.98 | 0.72 / 4.35 / 8.01 | 3.29 / 8.15 / 11.6 |
| output resistance at VREF 1.0 / 1.2 V (kohm) | 37 / 11.5 | 150 / 20.3 | 32 / 12.6 | 51 / 10.8 | 19 / 8.8 |
| 1 % settling into the VDTC pair at VREF 1.0 / 1.2 V (ns) | 77 / 27 | 291 / 48 | 69 / 30 | 100 / 25 | 41 / 20 |

Budget: 6 uA at VREF 1.2 V, tt. Offset referred to the input, 10 samples at tt: sigma 1.00 mV
(budget 1.2 mV).

## VDTC (bench vdtc, inputs at 0.6 V)

The drawn cell against its schematic, which carries no wire loads since the cell was drawn. Runs:
`signoff sim signoff/revdtc.toml vdtc` (extracted, 2026-12-22) and the same with `--schematic`
(2026-12-21), every corner, on the same design. Each pair of figures is schematic / extracted.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first crossing after the clock edge (ns) | 11.5 / 18.3 | 15.4 / 24.2 | 12.2 / 19.5 | 10.7 / 17.3 | 9.0 / 14.5 |
| gain K_VDTC (ns/mV at its input) | 0.184 / 0.244 | 0.261 / 0.381 | 0.148 / 0.216 | 0.185 / 0.276 | 0.111 / 0.144 |
| offset at its input (mV) | -0.24 / -0.09 | -0.14 / -0.32 | 0 / -0.28 | -0.08 / 0.03 | -0.14 / 0 |
| overlap at zero input, UP / DN (ns) | 1.10 / 1.14, 2.22 / 2.24 | 1.58 / 1.62, 3.18 / 3.30 | 1.74 / 1.74, 3.44 / 3.50 | 0.72 / 0.74, 1.46 / 1.46 | 0.89 / 0.90, 1.74 / 1.74 |
| VIN - VSW of the detectors (V) | 0.97 / 0.99 | 1.10 / 1.12 | 0.84 / 0.86 | 1.08 / 1.10 | 0.83 / 0.85 |
| tail VSD (V) | 0.77 / 0.77 | 0.42 / 0.42 | 0.67 / 0.67 | 0.89 / 0.89 | 1.14 / 1.14 |
| supply current (uA) | 13.6 / 19.1 | 13.0 / 18.0 | 13.5 / 18.5 | 13.9 / 19.8 | 16.0 / 22.5 |
| shortest reset, tail starved (IBIAS 0.1 uA) (ns) | 0.74 / 1.74 | 1.07 / 2.68 | 1.19 / 2.72 | 0.48 / 1.19 | 0.58 / 1.30 |
| timing node at the 4th CLK rise, tail starved (V) | 1.05 / 1.24 | 0.96 / 1.12 | 0.97 / 1.13 | 1.12 / 1.35 | 1.20 / 1.39 |
| UP 1 ns after CLK falls, worst input (mV) | 0.9 / 3.9 | 0.7 / 3.0 | 0.4 / 3.8 | 0.6 / 3.6 | 0.8 / 4.0 |

Budgets: first crossing 25 ns, supply 12 uA (missed, see design-notes.md). With the tail starved
the timing nodes start every evaluation from the same voltage, so each reset, however short,
returns them to VIN. The drawn wiring (about 610 fF in all, 20 fF on each timing node, 64 fF on
each of DRP and DRN) lengthens the first crossing, the overlap and the reset minimum, and adds
5-6 uA of supply current. Offset at the VDTC input on the schematic with its former wire loads, 10
samples at tt (`--at full=0`, which runs 0 and +-2 mV only): sigma 0.90 mV.

## Drawn core

Runs: `signoff run signoff/core.toml` in the full run of 2026-12-21 (23:48 UTC), and
`signoff sim signoff/core.toml core --schematic`, 2026-12-21. The core bench drives the
preprocessing stage and the VDTC with the real bias and charge pump as load, and reads the
pulse-width difference at VOUT - VREF of -20 to +20 mV. Each pair is schematic / extracted.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset at VOUT (mV) | 0.18 / -0.10 | -0.17 / -0.28 | -0.11 / -0.27 | -0.04 / 0.02 | 0.00 / 0.12 |
| gain, pulse-width difference per mV at VOUT (ns/mV) | 0.130 / 0.175 | 0.166 / 0.246 | 0.103 / 0.152 | 0.147 / 0.179 | 0.079 / 0.114 |
| first UP edge after the clock edge, zero error (ns) | 11.7 / 19.2 | 16.0 / 25.7 | 12.7 / 20.9 | 10.8 / 17.8 | 9.1 / 15.1 |
| tail VSD (V) | 0.72 / 0.72 | 0.40 / 0.40 | 0.60 / 0.60 | 0.85 / 0.85 | 1.04 / 1.04 |
| PT excursion in the last cycle (mV) | 0.25 / 0.22 | 0.15 / 0.12 | 0.17 / 0.15 | 0.35 / 0.36 | 0.34 / 0.33 |

The core_offset row (at most 3 mV, every corner) holds on both. The first UP edge at ss_cold,
25.7 ns on the extracted core, is 0.7 ns past the 25 ns budget of the plan; it leaves 24.3 ns of
the 50 ns evaluation for the pulses and no row moves with it.

| cell | size (um) | area (um2) | wiring (fF) | matched nets, wiring (fF) |
|---|---|---|---|---|
| revdtc_pre | 45.8 x 18.4 | 839 | 61 | VINP 18.92, VINN 18.89 |
| revdtc_vdtc | 195.0 x 81.2 | 15841 | 610 | DRP 63.7, DRN 63.8; VTP 20.3, VTN 20.3 |

Both cells are DRC clean in the kit's KLayout deck and in Magic's full rules and match their
schematics in LVS (full run). The preprocessing stage on its own bench at tt gives the same
VINP (0.670 V), K_PRE (0.674), current (4.88 uA) and output resistance (11.5 kohm) extracted as
on its schematic, and settles into the VDTC pair in 27.7 ns against 26.7 ns (`signoff sim` of
the pre bench, extracted and `--schematic`, 2026-12-21).

## Charge pump (bench cp, with its bias, into the pass cell)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| up / down current at VG 0.9 V (uA) | 9.61 / 9.65 | 9.04 / 9.33 | 9.33 / 9.74 | 9.75 / 9.46 | 9.76 / 9.84 |
| worst up/down mismatch, VG 0.3 V to VIN - 0.3 V (%) | 1.1 | 3.5 | 5.6 | 4.1 | 2.2 |
| worst net charge a cycle, same VG range (fC) | 2.39 | 1.14 | 4.24 | 1.46 | 2.73 |
| current at 0.15 V from its rail, up / down (% of nominal) | 85 / 84 | 93 / 89 | 78 / 78 | 92 / 90 | 79 / 80 |
| average supply current (uA) | 0.17 | 0.16 | 0.18 | 0.16 | 0.19 |

Budgets: mismatch 10 %, net charge 2 fC (missed at tt, ss_hot and ff_hot), 5 uA. Random up/down
mismatch, 30 samples at tt: sigma 9.1 % (middle VG copy).

## Pass cell (bench pass, VOUT held at 1.2 V)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VG for 20 mA (V) | 0.758 | 0.382 | 0.616 | 0.928 | 1.191 |
| leakage at VSG 0.15 V (uA) | 0.13 | 0.0001 | 1.73 | 0.009 | 44.7 |
| VSG change from 1 to 10 mA (mV) | 201 | 170 | 240 | 170 | 248 |
| Cc (pF) | 8.12 | 9.14 | 9.14 | 7.16 | 7.16 |
| Cc / (Cc + C_gate) at 10 mA | 0.859 | 0.870 | 0.875 | 0.840 | 0.843 |

Limits of the architecture: 20 mA with VG at 0.15 V or more at ss_hot, under 100 uA of leakage
at ff_hot, coupling 0.8 or more.

## Crossings of the ranges

Each block's bench was also run once, outside CI, at the crossings that the ranges allow. Supply
against temperature: slow and cold at 1.62 V (ss_cold_1v62, the locked ss_cold corner itself),
fast and hot at 1.62 V (ff_hot_1v62), slow and hot at 1.98 V (ss_hot_1v98). Passives against
transistors: ss with low resistors and capacitors and ff with high ones, each at both ends of the
temperature range and at its own supply (ss_cold_rclow, ss_hot_rclow, ff_cold_rchigh,
ff_hot_rchigh). The preprocessing stage holds no kit resistor or capacitor, so its passive
crossings repeat its transistor corners.

Run: `make crossings` (tools/crossings.tcl: `signoff sim tools/crossings.toml BENCH --corner C`,
the preprocessing stage with `--at vref=1.0,1.2,1.3`), 2026-12-21, on the schematics of that day,
in which the preprocessing stage and the VDTC no longer carry their wire loads. The script writes
build/crossings/table.md, from which these tables are copied.

### Bias (bench bias)

| figure | ss_cold_1v62 | ff_hot_1v62 | ss_hot_1v98 | ss_cold_rclow | ss_hot_rclow | ff_cold_rchigh | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| bias current from VIN, reference included (uA) | 3.51 | 3.53 | 3.51 | 3.51 | 3.5 | 3.55 | 3.53 |
| VDTC tail replica current (uA) | 7.91 | 7.94 | 7.97 | 7.91 | 7.93 | 7.95 | 7.97 |
| start-up from a 1 us VIN ramp (us) | 5.57 | 5.12 | 7.9 | 4.71 | 5.95 | 5.41 | 7.15 |

### Preprocessing stage (bench pre)

| figure | ss_cold_1v62 | ff_hot_1v62 | ss_hot_1v98 | ss_cold_rclow | ss_hot_rclow | ff_cold_rchigh | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| VINP at VREF 1.0 V (V) | 0.516 | 0.578 | 0.567 | 0.516 | 0.565 | 0.525 | 0.58 |
| VINP at VREF 1.2 V (V) | 0.632 | 0.712 | 0.696 | 0.632 | 0.694 | 0.649 | 0.714 |
| VINP at VREF 1.3 V (V) | 0.697 | 0.784 | 0.766 | 0.697 | 0.764 | 0.717 | 0.786 |
| K_PRE at VREF 1.0 V | 0.533 | 0.637 | 0.605 | 0.533 | 0.603 | 0.57 | 0.638 |
| K_PRE at VREF 1.2 V | 0.623 | 0.702 | 0.682 | 0.623 | 0.681 | 0.659 | 0.703 |
| current at VREF 1.0 V (uA) | 0.227 | 3.23 | 1.86 | 0.227 | 1.83 | 0.72 | 3.29 |
| current at VREF 1.2 V (uA) | 2.08 | 8.06 | 5.41 | 2.08 | 5.33 | 4.35 | 8.15 |
| current at VREF 1.3 V (uA) | 4.44 | 11.5 | 8.07 | 4.44 | 7.98 | 8.01 | 11.6 |
| output resistance at VREF 1.0 V (kohm) | 150 | 19.1 | 31.1 | 150 | 31.6 | 50.9 | 18.9 |
| output resistance at VREF 1.2 V (kohm) | 20.3 | 8.83 | 12.5 | 20.3 | 12.6 | 10.8 | 8.78 |
| 1 % settling into the VDTC pair at VREF 1.0 V (ns) | 287 | 42.3 | 64.2 | 287 | 68.1 | 99.1 | 40.2 |
| 1 % settling into the VDTC pair at VREF 1.2 V (ns) | 47.1 | 21.1 | 28.6 | 47.1 | 30 | 24.6 | 20.3 |

### VDTC (bench vdtc, inputs at 0.6 V)

| figure | ss_cold_1v62 | ff_hot_1v62 | ss_hot_1v98 | ss_cold_rclow | ss_hot_rclow | ff_cold_rchigh | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| first crossing after the clock edge (ns) | 19.3 | 10.9 | 14.7 | 15.7 | 12.4 | 16.7 | 13.4 |
| gain (ns/mV) | 0.351 | 0.111 | 0.199 | 0.276 | 0.141 | 0.303 | 0.176 |
| overlap at zero input, UP (ns) | 1.58 | 1.16 | 1.28 | 1.58 | 1.74 | 0.719 | 0.9 |
| overlap at zero input, DN (ns) | 1.62 | 1.18 | 1.3 | 1.62 | 1.74 | 0.734 | 0.9 |
| sign of UP - DN at +0.5 mV | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sign of UP - DN at -0.5 mV | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| VIN - VSW of the detectors (V) | 1.09 | 0.783 | 0.858 | 1.1 | 0.835 | 1.06 | 0.811 |
| tail VSD (V) | 0.424 | 0.823 | 0.98 | 0.424 | 0.671 | 0.891 | 1.14 |
| supply current (uA) | 13.7 | 14.3 | 15.9 | 13.1 | 13.6 | 15.2 | 17.5 |
| UP while idle, highest (V) | 0.000551 | 0.000661 | 0.00129 | 0.000673 | 0.000397 | 0.000764 | 0.00089 |
| DNB while idle, lowest (V) | 1.59 | 1.6 | 1.82 | 1.49 | 1.6 | 1.93 | 1.95 |
| reset with the tail starved, shortest (ns) | 1.78 | 1.26 | 1.38 | 1.78 | 1.9 | 0.798 | 0.938 |

### Charge pump (bench cp, with its bias, into the pass cell)

| figure | ss_cold_1v62 | ff_hot_1v62 | ss_hot_1v98 | ss_cold_rclow | ss_hot_rclow | ff_cold_rchigh | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| up current at VG 0.9 V (uA) | 9.04 | 9.64 | 9.56 | 8.97 | 9.32 | 9.73 | 9.73 |
| down current at VG 0.9 V (uA) | 9.33 | 10 | 9.66 | 9.36 | 9.77 | 9.46 | 9.84 |
| worst up/down mismatch, VG 0.3 V to VIN - 0.3 V (%) | 3.53 | 4.91 | 2.82 | 4.53 | 5.97 | 3.79 | 2.36 |
| worst net charge a cycle, same VG range (fC) | 1.14 | 2.86 | 4.09 | 1.18 | 4.13 | 1.42 | 2.82 |
| up current at VG 0.15 V (% of nominal) | 93.1 | 79.5 | 77.2 | 93.5 | 78.3 | 91.9 | 79.2 |
| down current at VIN - 0.15 V (% of nominal) | 88.5 | 79.3 | 78.1 | 88.4 | 77.4 | 89.8 | 80 |
| average supply current (uA) | 0.156 | 0.182 | 0.183 | 0.155 | 0.178 | 0.158 | 0.188 |

### Pass cell (bench pass, VOUT held at 1.2 V)

| figure | ss_cold_1v62 | ff_hot_1v62 | ss_hot_1v98 | ss_cold_rclow | ss_hot_rclow | ff_cold_rchigh | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| VG for 20 mA (V) | 0.382 | 0.763 | 1.02 | 0.382 | 0.616 | 0.928 | 1.19 |
| leakage at VSG 0.15 V (uA) | 0.000104 | 21.6 | 2.82 | 0.000104 | 1.73 | 0.00864 | 44.7 |
| VSG change from 1 to 10 mA (mV) | 170 | 249 | 236 | 170 | 240 | 170 | 248 |
| Cc (pF) | 9.14 | 7.16 | 9.14 | 7.16 | 7.16 | 9.14 | 9.14 |
| Cc / (Cc + C_gate) at 10 mA | 0.87 | 0.843 | 0.875 | 0.842 | 0.847 | 0.868 | 0.872 |

Against the architecture's budgets and limits:

- Bias: 3.50-3.55 uA against 4 uA. Start-up takes up to 7.9 us (ss_hot_1v98) and 7.15 us
  (ff_hot_rchigh), against 7.0 us at ss_hot; NC is the last line to settle.
- Preprocessing stage: K_PRE at VREF 1.2 V is 0.623-0.703, just above the planned 0.7 at
  ff_hot_1v62 and ff_hot_rchigh, as at ff_hot. At VREF 1.2 V it draws up to 8.15 uA (the 6 uA
  budget is typical). At VREF 1.0 V and ss_cold it runs at 0.227 uA and settles in 287 ns, as at
  the ss_cold corner.
- VDTC: the first crossing (10.9-19.3 ns) is within 25 ns, the tail keeps 0.424 V or more, and the
  pulse has the right sign at +-0.5 mV at every crossing. The supply current, 13.1-17.5 uA, misses
  the 12 uA budget, as at the corners. The gain falls to 0.111 ns/mV at ff_hot_1v62 (0.3 ns/mV
  planned), so that K_PRE K_VDTC is about 0.078 ns/mV at VREF 1.2 V, against 0.12-0.26 ns/mV
  from the core bench at the corners. The error per fC of net pump charge then rises from the
  budget's 0.5 mV to about 1.4 mV, and the pump's 2.86 fC at that crossing would stand for about
  4 mV of systematic error, over the 3 mV systematic budget. The error bench, run there without mismatch (near
  lock, 1 mA), reads 1.96, 0.92 and 0.34 mV at VREF 1.0, 1.2 and 1.3 V, and 1.05, 1.01 and
  0.21 mV at ss_hot_1v98, since the pump's net charge at the 1 mA gate voltage is below its worst.
- Charge pump: up/down mismatch 2.4-6.0 % (10 %), within 150 mV of either rail at 77-94 % of its
  current, 0.16-0.19 uA of supply (5 uA). The net charge a cycle misses the 2 fC budget at the hot
  crossings: 4.09 fC (ss_hot_1v98), 4.13 fC (ss_hot_rclow), 2.86 fC (ff_hot_1v62) and 2.82 fC
  (ff_hot_rchigh), as at ss_hot and ff_hot.
- Pass cell: every limit holds. VG for 20 mA is 0.382 V or more, the leakage at VSG 0.15 V at most
  44.7 uA (ff_hot_rchigh), Cc 7.16-9.14 pF, and the coupling 0.842 or more.

## Loop damping (bench loopstep)

The loop's damping on transistors comes from a small load step: 10 % of the load in 100 ns, at
0.1 and 20 mA, started near lock and stepped 6 us later. A load step into the integrating loop
gives its impulse response, so the ratio of the first lobe past the final value to the dip
(100 ns averages) gives the damping of the equivalent second-order loop,
zeta = -ln r / sqrt(pi^2 + ln^2 r), and its phase margin,
PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), 45 deg at zeta 0.42. The floor is the
largest 100 ns average away from its stretch's mean, in the 3 us before the step and in the last
2 us. Where no overshoot stands above the floor the bench prints the ratio, damping and margin as
not measured, and the figure below is only the lower bound that the floor sets,
(overshoot + floor) / dip. The rows of signoff/loop.toml hold that bound to 45 deg.

Run: `signoff run signoff/loop.toml` (the whole configuration, five corners, VREF 1.0 and 1.3 V,
0.1 and 20 mA), 2026-12-21, SIGNOFF PASS, on the schematics of that day (preprocessing stage and
VDTC without wire loads). Equivalent phase margin in degrees:

| corner | 0.1 mA, VREF 1.0 V | 0.1 mA, VREF 1.3 V | 20 mA, VREF 1.0 V | 20 mA, VREF 1.3 V |
|---|---|---|---|---|
| tt | at least 57.5 (floor 0.30 of 5.0 mV) | at least 55.5 (floor 0.45 of 4.9 mV) | at least 70.8 (floor 0.18 of 16.9 mV) | at least 70.3 (floor 0.21 of 16.4 mV) |
| ss_cold | at least 54.1 (floor 0.33 of 4.0 mV) | at least 57.3 (floor 0.31 of 3.5 mV) | at least 71.4 (floor 0.12 of 14.9 mV) | at least 69.8 (floor 0.22 of 14.4 mV) |
| ss_hot | at least 53.8 (floor 0.42 of 5.5 mV) | at least 48.4 (floor 0.66 of 5.6 mV) | at least 64.5 (floor 1.00 of 19.6 mV) | at least 70.4 (floor 0.23 of 18.7 mV) |
| ff_cold | at least 71.7 (floor 0.03 of 3.8 mV) | at least 70.2 (floor 0.03 of 3.8 mV) | at least 73.1 (floor 0.03 of 14.3 mV) | at least 72.9 (floor 0.04 of 13.7 mV) |
| ff_hot | at least 61.2 (floor 0.51 of 6.6 mV) | 60.0, at least 55.3 (ratio 0.088) | at least 66.0 (floor 0.79 of 20.0 mV) | at least 68.6 (floor 0.43 of 19.3 mV) |

Only one point shows an overshoot above its floor (ff_hot, 0.1 mA, VREF 1.3 V). At 0.1 mA and at
the hot corners the floor is 0.3-1.0 mV, because the output creeps by about 1.5 mV over several
microseconds and drops back within one, with or without a load step (a 30 us run at ss_hot,
VREF 1.0 V, 0.1 mA, with no step). The damping at light load is therefore known only as a bound,
48-58 deg at ss_hot and tt. The preprocessing stage's slow output at VREF 1.0 V and ss_cold does
not show: that point reads at least 54.1 deg.

A copy of the preprocessing stage with matched 14 x 14 um MIM capacitors from VREF to VINP and
from VOUT to VINN (about 0.4 pF each, which puts the stage's high-frequency gain at K_PRE: flat
within 3 % from 1 kHz to 100 MHz at VREF 1.0 and 1.2 V, ss_cold and tt) changed the 0.1 mA bounds
from 54.1 to 62.8 deg (ss_cold, VREF 1.0 V), 57.3 to 46.4 (ss_cold, 1.3 V), 53.8 to 56.9
(ss_hot, 1.0 V; 62.1 deg measured) and 48.4 to 64.2 (ss_hot, 1.3 V). These moves are within the
scatter that the creep gives, so the copy shows no gain in damping; the circuit is unchanged.

On the extracted core, in the full run of 2026-12-21 (23:48 UTC, `signoff run signoff/loop.toml`,
its rows at ss_cold, ss_hot and ff_hot), every bound is again at least 45 deg:

| corner | 0.1 mA, VREF 1.0 V | 0.1 mA, VREF 1.3 V | 20 mA, VREF 1.0 V | 20 mA, VREF 1.3 V |
|---|---|---|---|---|
| ss_cold | at least 58.0 (floor 0.28 of 3.7 mV) | 65.9, at least 62.2 (ratio 0.040) | at least 72.2 | at least 72.1 |
| ss_hot | at least 62.4 (floor 0.31 of 5.8 mV) | 63.9, at least 60.9 (ratio 0.055) | at least 70.8 | at least 70.6 |
| ff_hot | at least 61.0 (floor 0.46 of 5.8 mV) | at least 49.2 (floor 0.56 of 5.0 mV) | at least 71.2 | at least 73.8 |

On the extracted core with the fingers merged (`make extract`), in the full run of 2026-12-22
(02:02 UTC, commit e8a36ae, `signoff run signoff/loop.toml`), every bound is again at least
45 deg:

| corner | 0.1 mA, VREF 1.0 V | 0.1 mA, VREF 1.3 V | 20 mA, VREF 1.0 V | 20 mA, VREF 1.3 V |
|---|---|---|---|---|
| ss_cold | 60.5, at least 52.1 (ratio 0.084) | 65.0, at least 61.1 (ratio 0.047) | at least 71.8 | at least 72.1 |
| ss_hot | at least 61.5 (floor 0.32 of 5.8 mV) | 65.1, at least 59.7 (ratio 0.046) | at least 71.0 | at least 71.2 |
| ff_hot | at least 64.5 (floor 0.34 of 6.6 mV) | 54.9, at least 48.5 (ratio 0.134) | at least 70.3 | at least 73.0 |

The point at ss_cold, VREF 1.0 V, 0.1 mA moved from a bound of 58.0 to 52.1 deg. The same deck at
that point on the unmerged extraction, the same day (`signoff sim` with the layout keys alone),
read 58.0 deg again with a ring of 0.11 mV, where the merged netlist rings 0.31 mV, both against
a floor of 0.28 mV: the ring is the size of the light-load creep, so this point carries several
degrees of scatter between netlists that agree elsewhere within 0.4 mV.

## Output error under mismatch (make mc)

The error bench (1 mA, started near lock, 1 us average) with 200 mismatch samples at tt and at
ff_cold, the corner of the worst sample in the sign-off's 20-sample run. The figure is
VOUT - VREF with its sign (verr_signed_mv, the signed twin of err_mv).

Run: `make mc` (`nice -n 10 signoff sim signoff/revdtc.toml error --corner tt,ff_cold --samples
200 --out build/mc`, then `tclsh tools/mc.tcl build/mc`), 2026-12-21, on the schematics of that
day (preprocessing stage and VDTC without wire loads), 22 minutes on 8 shared cores.

| corner | samples | mean (mV) | standard deviation (mV) | worst sample (mV) | sample |
|---|---|---|---|---|---|
| tt | 200 | +0.42 | 2.45 | -6.59 | 136 |
| ff_cold | 200 | +0.10 | 2.50 | -6.72 | 11 |

Every sample holds the 10 mV row: the samples span -6.59 to +6.33 mV at tt and -6.72 to
+6.10 mV at ff_cold. On these schematics the mean plus three standard deviations is 7.8 mV at
tt and 7.6 mV at ff_cold; the drawn macro spreads 3.1-4.2 mV at VREF 1.0 V (`make error-sweep`
and the second record of `make mc`, below), so these two figures do not hold for it. Sample 11
at ff_cold, the sign-off's worst (7.59 mV with the wire loads), is again the worst at ff_cold.

### The error row, schematic and extracted core

The sign-off's 20 samples a corner, on the same seeds, three ways: `signoff sim
signoff/revdtc.toml error --schematic` (2026-12-21); the error row of the CI run of 2026-12-21
(23:48 UTC, commit 9f54220) on Magic's extraction, with every drawn finger an instance of its
own; and the error row of the CI run of 2026-12-22 (02:02 UTC, commit e8a36ae) on the same
extraction with the fingers of each device merged into one instance (`make extract`).
VOUT - VREF, signed, in mV; each triple is schematic / fingers / merged.

| corner | worst sample, magnitude | mean | standard deviation |
|---|---|---|---|
| tt | 6.10 (sample 11) / 4.41 (sample 7) / 6.81 (sample 7) | +0.01 / +0.41 / -0.12 | 2.17 / 2.16 / 2.39 |
| ss_cold | 6.79 (sample 11) / 4.51 (sample 7) / 6.80 (sample 7) | +0.07 / +0.48 / -0.02 | 2.40 / 2.30 / 2.63 |
| ss_hot | 6.59 (sample 14) / 4.50 (sample 7) / 6.79 (sample 7) | +0.68 / +0.76 / +0.30 | 2.48 / 2.43 / 2.50 |
| ff_cold | 6.54 (sample 11) / 4.89 (sample 7) / 6.17 (sample 7) | -0.49 / +0.44 / -0.24 | 2.14 / 2.31 / 2.32 |
| ff_hot | 5.19 (sample 11) / 5.01 (sample 7) / 5.69 (sample 7) | +0.22 / +0.56 / -0.02 | 2.08 / 2.28 / 2.21 |

The spread is the same all three ways, as it must be: a merged device of n fingers draws its
mismatch once, from its whole W (the kit's model reads `mult`), where n fingers draw n values
that average. The worst samples differ because the netlists hold other device instances, which
draw other values from the same seeds.

### The error at VREF 1.0 V, stage by stage

Each block alone with 20 mismatch samples on the project's seeds, on the whole-extraction
netlists of 2026-12-22 (commit c22da43), from a scratch configuration with these rows:
`signoff sim build/lr9/blocks.toml pre --corner ss_cold,tt,ss_hot --samples 20` (rows `at
vref = [1.0, 1.3]`); `... vdtc --corner C --samples 20 --at vcm=VINP1.0,VINP1.3` (row `at
full = 0`), its inputs at the stage's own VINP at that corner; `... core --corner
ss_cold,tt,ss_hot --samples 20` (offset_signed_mv, rows `at vref = [1.0, 1.3]`). The error
bench: `signoff sim signoff/loadrange.toml error --corner C --samples 20 --at vref=1.0 --at
iload0_ma=I`. All 2026-12-22. Standard deviations over the 20 samples (n - 1), in mV at VOUT
unless stated; each pair is VREF 1.0 / 1.3 V.

| figure | ss_cold | tt | ss_hot |
|---|---|---|---|
| preprocessing stage, offset at VOUT | 1.24 / 1.14 | 1.17 / 1.13 | 1.17 / 1.14 |
| K_PRE | 0.533 / 0.666 | 0.590 / 0.705 | 0.603 / 0.709 |
| VDTC, offset at its input | 1.24 / 1.21 | 1.20 / 1.16 | 1.32 / 1.29 |
| VDTC referred to VOUT (divided by K_PRE) | 2.33 / 1.82 | 2.03 / 1.64 | 2.19 / 1.82 |
| the two in quadrature | 2.64 / 2.15 | 2.35 / 1.99 | 2.48 / 2.15 |
| core with bias and pump as load (offset_signed_mv) | 2.83 / 2.39 | 2.64 / 2.27 | 3.02 / 2.54 |
| error bench at 0.1 mA (ss_cold, tt) or 20 mA (ss_hot), VREF 1.0 V | 3.71 | 2.92 | 4.01 |

The stage's own offset is the same at both VREF ends and every corner (followers 80 um2 and
diodes 24 um2 a side, nfet_01v8_lvt 5.46 mV um; the diode's weight gm_D/gm_F is 0.64 at
ss_cold, VREF 1.0 V). The VDTC's offset is its input pair's (pfet_01v8_lvt 150 um2 a side,
10.9 mV um: 1.26 mV), and K_PRE, lowest at VREF 1.0 V, multiplies it at VOUT.
The charge pump with its bias, 20 samples at ss_cold (`signoff sim build/lr9/blocks.toml cp
--corner ss_cold --samples 20`, VG 0.9 V): up and down currents 9.78 and 9.95 uA, each with a
standard deviation of 1.62 uA (17 %), their difference 2.56 uA (26 %); net charge a cycle with
the bench's 1 ns overlap 2.34 fC, which through the core's gain (0.210 ns/mV, 9.87 uA) is
1.13 mV at VOUT, and 3.9 mV over the loop's 3.19 ns overlap at ss_cold (model bench). The
error bench's excess over the core at ss_cold, 0.1 mA, is 2.40 mV in quadrature, between the
two.

Trials on copies of the whole extraction under build/ (schematics copied beside them so that
signoff accepts them), the same seeds, error bench at VREF 1.0 V, 20 samples, and the loop
bench `signoff sim CONFIG loopstep --corner ss_cold --at vref=1.0 --at iload0_ma=0.1`
(pm_min_deg), 2026-12-22:

| trial | ss_cold, 0.1 mA: sigma / worst (mV) | tt, 0.1 mA | ss_hot, 20 mA | damping, ss_cold, VREF 1.0 V, 0.1 mA (deg) |
|---|---|---|---|---|
| none (the extraction as drawn) | 3.71 / -8.64 | 2.92 / -7.72 | 4.01 / -10.31 | 50.3 |
| A: cross-coupled pair W 2 / L 16 beside each diode, now W 4 / L 16 (K_PRE 0.55 to 0.70 at ss_cold, 0.64 to 0.78 at ff_hot) | 2.85 / -6.86 | not run | not run | 35.3 |
| B: VDTC input pair as pfet_01v8, same size (fails the VDTC's headroom, below) | 2.76 / -6.79 | 2.46 / -5.91 | 3.05 / -7.07 | 55.9 |
| A and B | 2.05 / -5.54 | not run | not run | not run |

In trial A each sample moves to about 0.77 of its value, as the larger K_PRE predicts, but the
loop gain rises with it and the damping misses 45 deg. Trial B changes no instance, so it draws
the same values as before. Trial A first ran with its two new devices in the middle of the netlist, so that every
later device drew another value: 4.17 mV (worst 10.41 mV) on the same circuit, against
2.85 mV with the new devices last. A 20-sample standard deviation moves that much with the
draw, so a redrawn cell, whose instances come in another order, must be judged on more
samples. Trial B fails the VDTC's headroom: its bench on the same change (`signoff sim` of the
vdtc bench at ss_cold, no mismatch, inputs at 0.516 and 0.696 V) reads a tail VSD of 0.099 V
and a first crossing of 29.1 ns at VREF 1.0 V, and at VREF 1.3 V a tail VSD of 0.015 V and no
pulse at all, against 0.15 V and 25 ns.


### The error at VREF 1.0 V over the load range (make error-sweep)

The command of `make error-sweep` (run with `-j 6`): the error bench on the whole extraction at
VREF 1.0 V, 0.1, 1 and 20 mA, 20 mismatch samples a point on the project's seeds, every corner,
run on 2026-12-22 (18:15-18:29 UTC) on the drawn cells with their dummy fill and the overlap
delay's weak nfet at L 3 (commit cc974e0). Signed VOUT - VREF in mV; standard deviation with
n - 1.

| corner | load (mA) | mean | standard deviation | worst sample | sample |
|---|---|---|---|---|---|
| tt | 0.1 | -1.35 | 3.28 | -6.89 | 14 |
| tt | 1 | -1.36 | 3.24 | -6.47 | 14 |
| tt | 20 | -1.49 | 3.32 | -7.20 | 14 |
| ss_cold | 0.1 | -1.57 | 3.95 | -8.02 | 14 |
| ss_cold | 1 | -1.52 | 3.87 | -7.90 | 14 |
| ss_cold | 20 | -1.67 | 4.01 | -8.41 | 14 |
| ss_hot | 0.1 | -1.40 | 3.80 | -8.50 | 14 |
| ss_hot | 1 | -1.50 | 3.83 | -8.60 | 14 |
| ss_hot | 20 | -1.53 | 3.84 | -8.93 | 14 |
| ff_cold | 0.1 | -1.22 | 3.27 | +6.23 | 16 |
| ff_cold | 1 | -1.41 | 3.27 | -6.27 | 14 |
| ff_cold | 20 | -1.36 | 3.40 | -6.74 | 14 |
| ff_hot | 0.1 | -0.18 | 3.09 | +6.40 | 16 |
| ff_hot | 1 | -1.93 | 3.18 | -7.69 | 14 |
| ff_hot | 20 | -2.44 | 3.15 | -7.81 | 14 |

The standard deviation is 3.09-4.01 mV, over the 2.5 mV budget at every point, and the worst
sample 8.93 mV (ss_hot, 20 mA). It is largest at ss_cold and the worst samples fall at ss_hot at
every load, so the load-range rows run at ss_hot. Two earlier runs of the same command on the
same cells: with the weak nfet at L 4 (commit 9814a17, 16:48-17:06 UTC) 2.66-4.23 mV, 4.17-4.23
mV at ss_hot, worst samples 10.20, 10.01 and 10.65 mV at ss_hot at 0.1, 1 and 20 mA; at L 2
(commit 10dfbcb, 17:12-17:30 UTC) 2.69-3.17 mV, worst 8.54 mV (ss_hot, 1 mA), but L 2 failed
the loop's damping row (design-notes.md). The 20-sample figures move with the draw as much as
with the circuit (the trials above), so the three runs rank the overlaps only roughly.

The second record of `make mc`, VREF 1.0 V, 1 mA, ss_cold, 100 samples (its command run alone
with `-j 2`, commit cc974e0, 18:18-18:33 UTC, the last minutes beside the final run): mean
-0.36 mV, standard deviation 4.15 mV, worst +10.83 mV at sample 42, two samples of the 100 over
10 mV. The same record read 4.83 mV, worst +16.87 mV at sample 42 and five over 10 mV at L 4
(commit 9814a17), and 3.52 mV, worst -10.84 mV at sample 31 and one over 10 mV at L 2 (commit
10dfbcb). In sample 42 at L 4 the pump's source gave about half its sink's current
(design-notes.md). The locked error row holds at VREF 1.2 V on its 20 samples a corner; at VREF
1.0 V about one part in fifty misses 10 mV at ss_cold.

## The model's block parameters (model bench)

The model bench (`benches/model.tcl`, a command bench of signoff/revdtc.toml) runs four block
decks on the sign-off's netlist at each corner (benches/model/: the preprocessing stage into
the VDTC pair, the core with the bias and pump, the pump alone, the pass cell's DC table and
gate capacitance) and writes the model's parameter files. Run: the full run of 2026-12-22
(03:13 UTC, commit bd916bd), extracted core, VREF 1.2 V unless stated.

| corner | K_PRE | K_PRE / pole at VREF 1.0 V (MHz) | K_PRE K_VDTC (ns/mV) | V_OS (mV) | t_first (ns) | t_overlap (ns) | I_up / I_dn (uA) | Cc (pF) | C_gate at 0.1 / 20 mA (pF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.675 | 0.592 / 11.2 | 0.173 | -0.11 | 19.1 | 2.20 | 9.26 / 9.51 | 8.16 | 0.98 / 1.32 |
| ss_cold | 0.624 | 0.545 / 2.9 | 0.238 | -0.30 | 25.5 | 3.19 | 8.82 / 9.16 | 9.19 | 0.99 / 1.31 |
| ss_hot | 0.681 | 0.604 / 12.1 | 0.143 | -0.28 | 20.7 | 3.44 | 9.04 / 9.51 | 9.20 | 0.91 / 1.27 |
| ff_cold | 0.660 | 0.574 / 9.2 | 0.191 | -0.01 | 17.9 | 1.42 | 9.47 / 9.46 | 7.16 | 1.09 / 1.38 |
| ff_hot | 0.703 | 0.640 / 21.3 | 0.116 | +0.11 | 15.1 | 1.73 | 9.41 / 9.77 | 7.17 | 1.01 / 1.35 |

t_overlap is the charge-equivalent width of the shorter pulse at zero input. Cc is read as the
VG-VOUT capacitance where the pass cell carries 1 mA, and C_gate is the rest of the gate's
capacitance at each VSG. The model's phase margins from these parameters, and their comparison
with the transistors' damping, are in the datasheet.
