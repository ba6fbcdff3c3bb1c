Design review
=============

The plan was reviewed before any design work, by reading only, against the specification's
requirements. Each finding was worked as a concrete failing case, fixed in the plan and given a
test or run. Two later reviews followed: one of the VDTC's self-timed reset, which replaced the
planned reset through the CLK-low half (DR10, DR11), and a second reading of the plan and the
specification (SR1, SR2). After the specification was met, a review of the landed design (the
drawn core, the benches and the model, with single benches run at single corners) gave LR1-LR7
and MR1, and a reading of the plan to draw the whole regulator gave DR15. Nothing was simulated in
the plan reviews; the figures below come from the runs named under the table.

Runs named in the table:

- **full run**: ``.ci/run`` on a clean clone, 2026-12-22 (03:13 UTC, commit bd916bd), which runs
  ``make test``: every configuration in ``signoff/``, with the preprocessing stage and the VDTC
  extracted from their layouts (Magic, each device's parallel fingers merged into one instance),
  and the real-number model on parameters from block decks at each corner.
- **core runs**: the core bench in that full run (``signoff/core.toml``, extracted) and
  ``signoff sim signoff/core.toml core --schematic``, 2026-12-21, every corner, VREF 1.2 V.
- **vdtc runs**: ``signoff sim signoff/revdtc.toml vdtc``, extracted (2026-12-22) and with
  ``--schematic`` (2026-12-21), every corner; the figure before the fix is from the same bench on the earlier
  schematic, 2026-12-21.
- **schematic error run**: ``signoff sim signoff/revdtc.toml error --schematic``, 2026-12-21,
  the same 20 seeds a corner as the full run.
- **make mc**: 200 samples at tt and ff_cold on the schematic, 2026-12-21 (blocks.md).
- **leaf runs**: ``signoff run`` of ``signoff/core.toml``, ``pass.toml``, ``cp.toml`` and
  ``bias.toml`` on the redrawn leaves, 2026-12-22 (06:08-07:40 UTC), and ``signoff run
  signoff/top.toml`` on the whole regulator (07:43 UTC, commit 41b6658).
- **final run**: ``.ci/run`` on a clean clone of commit 0cc9197, 2026-12-22 (18:29 UTC, 1730 s),
  SIGNOFF PASS on all eight configurations, every row on the whole extraction.
- **error sweep**: the command of ``make error-sweep``, 2026-12-22 (commits 9814a17, 10dfbcb and
  cc974e0 for the overlap delay at L 4, 2 and 3), in doc/blocks.md.
- **spot runs**: ``signoff sim`` of one bench at one corner on the whole extraction,
  2026-12-22 (07:45-08:10 UTC, the same commit); the bench and corner are named with each
  figure.

.. list-table::
   :header-rows: 1
   :widths: 9 24 10 22 17 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Figure
   * - DR1 dead zone of several mV
     - A pulse needs 0.4-1 ns to pass the detectors, gates and the CP switch, so errors of
       2-5 mV give no pulse and the loop rests at the edge of the dead zone.
     - breaks the error row
     - UP and DNB both run an overlap past the second crossing, as a PLL phase detector's
       reset delay; CP up/down matched.
     - core bench at +-0.5, +-1, +-2, +-20 mV; error row
     - The pulse-width difference has the right sign at +-0.5 mV at every corner, on the schematic and on the extracted core (+0.081 / -0.110 ns at tt, extracted; core runs); error row worst 6.81 mV (tt, sample 7; full run).
   * - DR2 a switched CP source disturbs the VDTC tail through a shared bias line
     - A 3-10 fC kick on a shared NB line cuts I_SS mid-conversion and shows as a 3-7 mV
       offset.
     - offset
     - The VDTC tail has its own bias leg PT, decoupled with 1 pF; no switched source shares
       it.
     - core bench with the real bias and CP as load
     - Largest PT excursion in the last cycle 0.36 mV (ff_cold, extracted); core offset at most 0.28 mV (ss_cold, extracted; core runs).
   * - DR3 skewed inverters cannot trip at VIN - 0.5 V
     - With 4 uA and 125 fF, T_MIN reaches 47-58 ns, past the 50 ns window.
     - no pulses at lock
     - Detectors at the pfet_01v8 threshold, I_SS 8 uA, C_T about 85 fF.
     - core bench prints t_min_ns at every corner
     - First UP edge 9.1-16.0 ns on the schematic and 15.1-25.7 ns on the extracted core; ss_cold is 0.7 ns past the 25 ns budget, which leaves 24.3 ns for the pulses (core runs). Missed budget, listed in signoff/pending.
   * - DR4 no headroom for an nfet VDTC pair at VREF 1.0 V, ss_cold
     - Followers leave 0.45 V; an nfet pair and its tail need more, so I_SS collapses.
     - no pulses at low VREF
     - Folded input: a pfet_01v8_lvt pair with its tail from VIN, nfet mirrors to the timing
       nodes.
     - core bench at VREF 1.0 and 1.3 V; function rows at both VREF ends, every corner
     - Tail VSD at least 0.40 V (ss_cold, VREF 1.2 V, extracted; core runs); function row worst 1.02 mV (ff_hot, VREF 1.0 V; full run).
   * - DR5 slew 3x optimistic
     - A cold start moves 15-21 pC and took 8-19 us; a 12 us function bench could not settle.
     - function and start-up rows
     - K_PRE K_VDTC lowered and I_CP raised to 10 uA at the same crossover; function bench
       30 us, then 15 us once every corner locked within 2 mV by 7.6 us (CI run of
       2026-12-21, commit 9f54220).
     - function and startup rows; the startup bench prints the settling time
     - Start-up row worst 0.55 mV (ff_hot); settled within 12 mV from 3.2 us (ff_cold) to 6.4 us (ss_cold; full run).
   * - DR6 a locally fitted pass device breaks the model's 20 % agreement
     - A gm fitted at 1 mA predicts 500-650 mV of undershoot, one at 10 mA 150-160 mV,
       against about 245 mV.
     - model agreement goal
     - One large-signal table I(VSG, VSD) and C_gate(VSG) from a DC sweep of revdtc_pass;
       load edges at the same clock phases as the step bench.
     - goal model_agreement_pct
     - Model 203 mV against 208 mV on the transistors at tt, both the worst of eight clock phases at phase 0 ns: 2.3 % apart (full run).
   * - DR7 phase margin by breaking the loop means nothing
     - With the CP integrator open the residual error drifts VG and moves the output pole 6x.
     - phase-margin rows
     - Middlebrook series injection inside the closed model loop, charge delivered as
       Q = I_CP T.
     - rows pm_light, pm_heavy; the model's unit test against the closed form (``make
       test-model``), with each of K_PRE, K_VDTC, I_CP, fs and Cc doubled in turn; fault
       small_cc (Cc entered 10x small)
     - Worst 72.6 deg at 0.1 mA and 85.6 deg at 20 mA (ss_cold; full run). Test loop: 361.7 kHz and 62.3 deg against 362.3 kHz and 62.5 deg closed form; each doubling moves the crossover by 48-77 % and is caught. With Cc 10x small pm_light reads 12.9-25.1 deg (full run).
   * - DR8 an error bench started at lock hides the dead zone and leakage
     - From VOUT = VREF a sample inside the dead zone never pulses.
     - error row reads low
     - Each sample starts with VG at its 1 mA value and VOUT = VREF + 15 mV, then 3 us before
       a 1 us average.
     - error row, 20 samples at each corner; ``make mc``, 200 samples
     - Worst 6.81 mV on the extracted core (tt, sample 7; full run) and 6.79 mV on the schematic (ss_cold, sample 11; schematic error run); 200 samples on the schematic: standard deviation 2.45 mV at tt and 2.50 mV at ff_cold, worst -6.72 mV (make mc).
   * - DR9 supply rejection at 100 kHz is 10-13 dB by construction
     - Cc holds VSG, so VOUT follows VIN until the loop acts; rejection is about the magnitude of 1 + T.
     - stretch row unmet
     - None now: a feed-forward from VIN to VG is the later option.
     - psrr bench at every corner (stretch)
     - 9.4 dB (ss_hot) to 14.6 dB (ss_cold), unmet as predicted (full run).
   * - DR10 a runt reset when both detectors read high at a CLK rise
     - With each mirror current under about 0.84 uA for a whole period neither node crosses,
       so S rises straight from CKB and RSTB gets a 0.1-0.2 ns runt; evaluation starts from
       the old node voltages. Only while the tail is off or starting.
     - latent, at start-up
     - CKB reaches the reset NOR3 through a four-inverter delay with a weak long nfet, so the
       reset lasts at least about 1.5 ns.
     - vdtc bench with the tail starved (IBIAS 0.1 uA): shortest reset and both node voltages
       at each CLK rise
     - Before the fix a 0.29 ns runt, and the nodes started four evaluations from 1.51, 1.19, 1.08 and 1.03 V (tt, schematic with its former wire loads). After it the shortest reset is 1.19-2.72 ns on the extracted cell and 0.48-1.19 ns on its schematic, and the nodes start every evaluation from the same voltage (vdtc runs).
   * - DR11 the reset's end kicks the pair's drains
     - The mirror outputs leave triode at the start of evaluation and land about 33 fC on each
       of DRP and DRN; K_VDTC drops about 20 % and its mismatch adds about 0.3 mV.
     - budget
     - None needed in the circuit; DRP/DRN and VTP/VTN are drawn as mirror images, since a
       layout asymmetry turns the kick into offset.
     - core bench on the extracted core (offset and K_VDTC against the schematic)
     - Offset -0.10 mV extracted against +0.18 mV on the schematic at tt, at most 0.28 mV at any corner; gain 0.175 against 0.130 ns/mV at tt; drawn DRP 63.7 fF and DRN 63.8 fF (core runs).
   * - SR1 the preprocessing stage adds a slow pole at low VREF
     - At VREF 1.0 V, ss_cold, the stage runs at about 0.2 uA and its output pole falls near
       the loop's crossover, which the loop budget and the model leave out.
     - phase margin at low VREF
     - None needed on transistors, where the damping holds; matched MIM capacitors across the followers (about 0.4 pF, sized to K_PRE) were tried on a copy and moved the bounds only within the scatter of the light-load creep. The model must carry the stage's own response.
     - small-load-step bench (loopstep) at VREF 1.0 and 1.3 V, 0.1 and 20 mA, every corner:
       rows damping_light and damping_heavy of signoff/loop.toml; the model carries the
       stage's own pole from its AC response at each corner and VREF, and the model bench
       prints the margin at VREF 1.0 and 1.3 V
     - Transistors: at least 52.1 deg at ss_cold, VREF 1.0 V, 0.1 mA (58.0 deg on the unmerged extraction, the same day: a ring the size of the light-load creep); lowest bound 48.5 deg (ff_hot, 0.1 mA, VREF 1.3 V), extracted core. Model: the pole falls to 2.9 MHz at ss_cold, VREF 1.0 V, and the margin there is 71.5 deg at 0.1 mA, 81.8 deg at 20 mA (full run).
   * - SR2 one clock phase can hide about 40 mV of undershoot or overshoot
     - A load step is not synchronous with CLK; a UP pulse that starts inside the edge, or
       one that starts only after it, moves the peak by tens of mV.
     - undershoot and overshoot rows
     - The step bench launches both load edges at eight phases over one clock period and
       reports the worst of each figure with its phase.
     - step bench, rows undershoot, overshoot, settle_up, settle_down
     - The eight phases spread the undershoot by 16-23 mV a corner; worst undershoot 249 mV (ff_hot, phase 0 ns), overshoot 244 mV (ss_hot, phase 62.5 ns), both within 300 mV (full run).
   * - LR1 the VDTC declares no ports
     - A Tcl procedure named ``port`` hid Magic's command, so the VDTC's GDS carried labels
       and no ports; placed in a parent it extracted as ``.subckt revdtc_vdtc VSS``.
     - the top cell cannot be matched
     - The procedure is renamed; all eight ports are made in the schematic's order.
     - LVS of the top cell (``signoff/top.toml``)
     - The VDTC read back into a fresh Magic and placed in a parent extracts with its eight ports; the whole regulator matches its schematic (leaf runs).
   * - LR2 the VDTC's guard rings reach metal only through li
     - The mirror's p-tap ring, about 393 um round, had 4 contacts: about 3.5 kohm of li to the
       middle of a long side.
     - substrate noise and offset
     - Full-metal rings on every side, strapped by metal3 spines to the edge rails.
     - DRC, LVS; core offset on the extraction
     - DRC zero in Magic and KLayout, LVS match; core offset 0.36-0.53 mV at the five corners against 3 mV (leaf runs).
   * - LR3 a 185 um mirror row in a 93 % empty cell
     - The row's common centroid cancels a linear gradient only (mean x^2 5215, 979, 2674,
       132 um^2 for DP, OP, DN, ON), and chip-level fill lands unevenly beside matched parts.
     - matching
     - A two-row mirror, DP DN OP ON OP ON DP DN over ON OP DN DP DN DP ON OP with end dummies:
       every device has mean x = y = 0, mean x^2 604.3 um^2 and mean y^2 3.24 um^2. The cell
       is 115.0 x 62.9 um (was 195 x 81.2). No fill exclusion or dummy fill yet: Magic's fill
       block read back as obstruction and halved the extracted wiring capacitance, so it was
       left out (signoff/pending).
     - core offset and the capacitance of each matched net pair on the extraction
     - DRP 56.64 / DRN 56.63 fF, VTP 25.31 / VTN 25.26 fF; DRP picks up 1.62 fF from VTP and VTN, DRN 1.63 fF (was 0.86 and 1.35); core offset 0.36-0.53 mV (leaf runs).
   * - LR4 pins that the level above cannot route as a pair
     - VINP and VINN left the VDTC 39 um apart on different sides, and the preprocessing stage
       at opposite ends; CLK drove 0.29 um^2 of gate with no diode.
     - offset from the routing; antenna ratio
     - VINP and VINN leave both cells on metal2, 2 um apart about each cell's axis with a VSS
       shield between, facing each other; the top cell abuts them. A kit antenna diode sits
       at the VDTC's CLK pin.
     - top-cell LVS; capacitance of VINP and VINN on the whole extraction
     - LVS match; VINP 37.15 fF and VINN 37.09 fF on the whole extraction (leaf runs).
   * - LR5 the bench's bias reference is ideal and starts the bias block
     - An ideal 1 uA source from VIN put IBIAS at 534 V in the start-up bench's operating
       point; the reference leg has a zero-current state that only the ideal source broke.
     - start-up
     - Every bench feeds IBIAS through a kit pfet mirror on VIN (``bench_ibias``), and the
       bias block has a start-up circuit of its own that draws nothing once started.
     - start-up row of ``signoff/bias.toml`` at every corner; the startup row of revdtc.toml
     - Every bias line within 10 % by 3.36 us after the end of a 2 us ramp at worst (ss_cold, NB) against 4 us; without the start-up circuit the block still starts, 2.8-4.1 us after the ramp (leaf runs). The regulator's startup row on the new source: 1.24 mV, settled within 12 mV by 7.5 us (spot run, ss_cold).
   * - LR6 the damping lower bound is not a bound
     - At ff_hot, 0.1 mA, VREF 1.3 V the level drifted 0.69 mV across the step, so the
       measured ring was the light-load creep; a creep of the other sign reads a true 43.5 deg
       as 55.7 deg.
     - a stability row that can pass wrongly
     - The ringing is read on the difference of two runs from the same start, with and without
       the step; the formula's ceiling is stated (a damping ratio of 1 reads 76.35 deg).
     - ``signoff/loop.toml`` rerun
     - On the difference of two runs at ff_hot: at least 58.5 deg at 0.1 mA (VREF 1.3 V) and 69.4 deg at 20 mA (VREF 1.0 V), against 48.5 deg read on one run before (spot run, ff_hot). On the schematic at ff_hot, 0.1 mA, VREF 1.3 V, a lead of 3 us read 44.6 deg and 6 us 56.7 deg (design notes).
   * - LR7 benches that judge before they settle
     - loadreg read its 0.1 mA value 5-6 us after a forced start, while VOUT still crept 2 mV at
       ff_hot; the settle rows took their final value inside the window they judged.
     - load regulation and settling rows
     - A 15 us light-load plateau; 8 us step plateaus, windows from 5 to 7 us after the edge,
       the final value from 7 to 8 us.
     - rows load_reg, settle_up, settle_down
     - At ff_hot on the whole extraction settle_up 0.50 mV and settle_down 0.39 mV (spot run); load regulation 3.84 mV at ff_hot on the schematic with the 15 us plateau, against 1.96 mV read with the short one.
   * - MR1 the error at 0.1 mA breaks 10 mV
     - The error bench at 0.1 mA, ff_hot, VREF 1.0 V read 13.2 mV at sample 7 of the 20 seeds,
       every sample above VREF: the pump's source gave 7.9 uA against the sink's 9.8 uA 0.15 V
       below VIN, -7.6 fC a cycle, and the switch at the rail end let the source device drain
       about 10 fC from VG after every pulse.
     - breaks the error row at light load
     - The switch moved between the source device and the cascode in every unit, a low-VDSsat
       source, a minimum switch, the stack nodes as shared diffusion: at most 1.70 fC a cycle
       0.2 V from either rail (ff_cold), 2.14 fC at 0.15 V (ss_hot).
     - rows error_light (0.1 mA, ff_hot) and error_heavy (20 mA, ss_hot) of
       ``signoff/loadrange.toml``, VREF 1.0 and 1.3 V, 20 samples; the pump's net-charge row
       in ``signoff/cp.toml``
     - error_light 6.74 mV at worst (VREF 1.0 V, sample 10) against 13.2 mV before (spot run, ff_hot); error_heavy 10.31 mV at ss_hot, VREF 1.0 V, sample 19, one of 40 samples over 10 mV (final CI run of 2026-12-22, commit 72f13c8): open, in signoff/pending
   * - DR15 with capacitance-only extraction the Kelvin sense is never tested
     - The array-to-pin strap at minimum EM widths is about 1 ohm, 18-20 mV at 20 mA, invisible
       to a C-only extraction, so a tap on the strap would pass.
     - load regulation
     - VOUT_SENSE is its own net in the top schematic, joined at the pin through a kit metal
       resistor; the strap from the array to the pin is a kit metal resistor
       (sky130_fd_pr__res_generic_m4, 20 x 4 um), which LVS compares and the simulation
       carries.
     - top-cell LVS; row output_strap of ``signoff/top.toml``; load regulation on the whole
       extraction
     - LVS match; the strap drops 0.27 mV at 20 mA (ss_hot) and the load regulation there reads 0.23 mV (leaf runs, top.toml).
   * - LR8 the two circuit faults no longer reach the drawn regulator
     - Every row simulates the whole extraction, so the patches of the pass cell's and the top
       cell's schematics changed nothing that runs; a slip in the pass cell or the top wiring
       would pass CI.
     - a planted fault that cannot fail
     - Each slip is drawn where a designer would make it, and entered in the schematic alike:
       Cc as one MIM unit in the pass cell's script (``small_cc``), and the VDTC placed 5 um
       above the preprocessing stage with the two input straps crossed in the channel in the
       top cell's script (``swapped_vdtc_inputs``). Each ``[[fault]]`` names ``build = "make
       layout extract"`` and aims at a typical-only row.
     - the faults check of ``signoff/revdtc.toml``
     - small_cc: pm_light_tt 22.2 deg against 45; swapped_vdtc_inputs: function_tt 1200 mV against 10, the patched top still matching its patched schematic in LVS (spot runs on patched copies, 2026-12-22); both caught in the final run (the faults check of revdtc.toml).
   * - LR9 the error spreads wider at VREF 1.0 V than the architecture's 2.5 mV
     - On the whole extraction, 20 samples each at VREF 1.0 V: a standard deviation of 3.6 mV
       at 0.1 mA, ss_cold, 2.9 mV at tt, 3.9 mV at 20 mA, ss_hot, where one sample read
       -10.3 mV (error_heavy).
     - breaks the error row at the ends of the load range
     - Traced stage by stage: the preprocessing stage gives 1.2 mV at every corner, the VDTC's
       input pair 1.2-1.3 mV at its input, 2.0-2.3 mV at VOUT through K_PRE 0.53-0.60, and the
       pump's up and down currents, each spread 17 %, act over the overlap. The overlap delay's
       weak nfet is shortened from L 4 to L 3 (L 2 failed the loop's damping bound at ss_cold,
       VREF 1.3 V). Tried and dropped: a cross-coupled load that raises K_PRE to 0.70 (loop
       damping 35 deg) and a standard-Vt VDTC pair (no headroom at ss_cold). The 2.5 mV budget is not reached; the pump's current sources and
       the VDTC pair's area are the next levers (signoff/pending, budgets).
     - ``make error-sweep`` (VREF 1.0 V, 0.1, 1 and 20 mA, every corner, 20 samples a point);
       rows error_light and error_heavy at ss_hot, where the sweep finds the error largest;
       the 100-sample record of ``make mc`` at VREF 1.0 V, 1 mA, ss_cold
     - Standard deviation 3.09-4.01 mV at VREF 1.0 V over the 300 samples of the sweep, worst 8.93 mV (ss_hot, 20 mA), against up to 4.23 mV and 10.65 mV at L 4 (error sweep, blocks.md); 100 samples at ss_cold, 1 mA: 4.15 mV, worst +10.83 mV, two over 10 mV (was 4.83 mV and five); error_light 8.50 mV and error_heavy 8.93 mV at ss_hot (final run): met, the 2.5 mV budget missed.
   * - LR10 datasheet overstated the drawn macro
     - Pre-layout error plot; larger steps unstated.
     - misleads users
     - Conditions beside the 10 mV, plot and step rows.
     - none (documents)
     - 3.1-4.2 mV at VREF 1.0 V (error sweep; make mc, 100 samples, ss_cold)
