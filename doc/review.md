# Design review

The plan was reviewed before any design work, by reading only, against the specification's
requirements. Each finding below was worked as a concrete failing case, fixed in the plan, and
given a test or run. The figures are from the schematic with estimated wire loads; nothing is
drawn yet.

Runs named below:

- **full run**: `signoff run signoff/revdtc.toml`, 2026-12-21, every corner, 20 mismatch
  samples a corner on the error row.
- **core runs**: `signoff sim signoff/revdtc.toml core --corner C --at vref=V`, 2026-12-21, at
  tt (VREF 1.0, 1.2, 1.3 V), ss_cold and ff_cold (1.0 and 1.3 V), ss_hot and ff_hot (1.2 V).
- **block runs**: the block benches at every corner, with mismatch samples at tt, as listed
  in blocks.md.
- **startup runs**: `signoff sim signoff/revdtc.toml startup --corner C`, 2026-12-21, all five
  corners.

| finding | failing case | severity | fix | test or run | figure |
|---|---|---|---|---|---|
| DR1 dead zone of several mV | a pulse needs 0.4-1 ns to pass the detectors, gates and the CP switch, so errors of 2-5 mV give no pulse and the loop rests at the edge | breaks the error row | UP and DNB both run an overlap past the second crossing, like a PLL phase detector's reset delay; CP up/down matched | core runs at +-0.5, +-1, +-2, +-20 mV; error row | the pulse-width difference has the right sign at +-0.5 mV at every corner and VREF (+0.088 / -0.098 ns at tt, 1.2 V); overlap 1.5 ns at tt in the function bench; error row worst 7.59 mV (ff_cold, sample 11), full run |
| DR2 switched CP source disturbs the VDTC tail through a shared bias line | a 3-10 fC kick on a shared NB line cuts I_SS mid-conversion and shows as a 3-7 mV offset | offset | the VDTC tail has its own bias leg PT, decoupled with 1 pF; no switched source shares it | core runs with the real bias and CP as load | largest PT excursion from its mean over the last cycle, the slow settling of PT included, 0.35 mV (ff_cold); core offset at most 0.12 mV (tt, VREF 1.0) |
| DR3 skewed inverters cannot trip at VIN - 0.5 V | with 4 uA and 125 fF, T_MIN reaches 47-58 ns, past the 50 ns window | no pulses at lock | detectors at the pfet_01v8 threshold, I_SS 8 uA, C_T about 85 fF | core runs print t_min_ns | 12.7 ns (ff_hot) to 22.7 ns (ss_cold), all within 25 ns |
| DR4 no headroom for an nfet VDTC pair at VREF 1.0 V, ss_cold | followers leave 0.45 V; an nfet pair and its tail need more | I_SS collapses | folded input: pfet_01v8_lvt pair with its tail from VIN, nfet mirrors to the timing nodes | core runs at VREF 1.0 and 1.3 V, ss_cold and ff_cold; function rows at both VREF ends, every corner | tail VSD at least 0.35 V (ss_cold, VREF 1.3); function row worst 1.12 mV (ss_hot, VREF 1.0), full run |
| DR5 slew 3x optimistic | a cold start moves 15-21 pC and took 8-19 us; a 12 us function bench could not settle | function and start-up rows | K_PRE K_VDTC lowered and I_CP raised to 10 uA at the same crossover; function bench 30 us | function and startup rows; the startup bench prints the settling time | start-up row worst 1.41 mV (ss_hot), full run; settled within 12 mV from 3.1 us (ff_cold) to 6.2 us (ss_cold), startup runs |
| DR6 a locally fitted pass device breaks the model's 20 % agreement | a gm fitted at 1 mA predicts 500-650 mV of undershoot, one at 10 mA 150-160 mV, against about 245 mV | model agreement goal | one large-signal table I(VSG, VSD) and C_gate(VSG) from a DC sweep of revdtc_pass, load edges at the same clock phase | model agreement goal | waits for the model; the transistors give 200 mV at tt (full run) with the load edge 20 ns after a clock rise |
| DR7 phase margin by breaking the loop means nothing | with the CP integrator open the residual error drifts VG and moves the output pole 6x | phase-margin rows | Middlebrook series injection inside the closed model loop, charge delivered as Q = I_CP T | pm_light, pm_heavy; the model's unit test against the closed form | waits for the model |
| DR8 an error bench started at lock hides the dead zone and leakage | from VOUT = VREF a sample inside the dead zone never pulses | error row reads low | each sample starts with VG at its 1 mA value and VOUT = VREF + 15 mV, then 3 us before a 1 us average | error row, 20 samples at each corner | worst 7.59 mV (ff_cold, sample 11); worst per corner 7.10 to 7.59 mV; every sample starts 15-38 mV above VREF and has settled by 2.5 us (waveforms of the full run) |
| DR9 supply rejection at 100 kHz is 10-13 dB by construction | Cc holds VSG, so VOUT follows VIN until the loop acts: rejection is about \|1 + T\| | stretch row unmet | none now; a feed-forward from VIN to VG is the later option | psrr bench at every corner (stretch) | 10.5 dB (ff_hot) to 16.4 dB (ss_cold), unmet as predicted, full run |

## Changes to the plan since the review

- The VDTC recharges its timing nodes in a self-timed pulse after each CLK rise (about 2.3 ns
  at tt) instead of holding them at VIN through the CLK-low half; UP and DNB still idle while
  CLK is low. A series evaluate switch had cut K_VDTC to 0.08 ns/mV (design-notes.md). This
  change has not yet had the plan's review; it stands in signoff/pending.
- The charge pump's reference is a unit of the sink stack, and PB is mirrored once from it, for
  matching (block runs: 9.1 % sigma of up/down mismatch over 30 samples at tt).

## Budgets

The plan's budget correction (the VDTC tail's charge and the timing-node recharge counted twice)
turned out the other way for the folded input: the mirror outputs draw the recharge on top of the
tail, so the VDTC takes 14-18 uA against its 12 uA budget (block runs). The ground-current row still holds at
23.5 uA against 40 uA (tt, full run).
