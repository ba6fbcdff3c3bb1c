# Block figures

Each block has its own bench, loaded by its next stage. The tables give the figures of the
current schematics at the five corners. No row of the specification judges them; they back the
budgets of the architecture and the notes in design-notes.md.

Runs: `signoff sim signoff/revdtc.toml BENCH --corner C` (the preprocessing stage with
`--at vref=1.0,1.2,1.3`), 2026-12-21, one run a bench and corner. Mismatch figures come from
the same command with `--samples N` at tt, as named.

## Bias (bench bias)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bias current from VIN, reference included (uA) | 3.52 | 3.51 | 3.51 | 3.55 | 3.53 |
| VDTC tail replica current (uA) | 7.94 | 7.90 | 7.93 | 7.95 | 7.97 |
| start-up from a 1 us VIN ramp (us) | 5.32 | 5.28 | 5.74 | 4.38 | 5.48 |

Budget: 4 uA. Start-up is the time at which every line is within 10 mV of its final value.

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

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first crossing after the clock edge (ns) | 16.1 | 21.8 | 17.0 | 15.1 | 12.4 |
| overlap at zero input, UP / DN (ns) | 1.46 / 1.49 | 2.06 / 2.10 | 2.26 / 2.28 | 0.92 / 0.95 | 1.14 / 1.16 |
| VIN - VSW of the detectors (V) | 0.97 | 1.10 | 0.83 | 1.08 | 0.83 |
| tail VSD (V) | 0.77 | 0.42 | 0.67 | 0.89 | 1.14 |
| supply current (uA) | 15.0 | 14.3 | 14.9 | 15.3 | 17.5 |

Budgets: first crossing 25 ns, supply 12 uA (missed, see design-notes.md). Offset at the VDTC
input, 10 samples at tt (`--at full=0`, which runs 0 and +-2 mV only): sigma 0.90 mV.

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
