# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Simulation

- **A sample's deck rerun by hand drew other mismatch values** (VOUT 2 mV from
  VREF where signoff's run of the same deck read 16.9 mV). Cause: signoff runs
  ngspice in its compatibility mode `hsa`, which reads the kit's mismatch
  parameters otherwise. Fix: rerun a sample with `set ngbehavior=hsa` in a
  .spiceinit of the run's HOME; it then starts from signoff's gate voltage
  (0.670806 V) and settles 16.8 mV above VREF, as signoff's run did.

- **The closed loop settled 14 mV low at tt with trapezoidal integration.**
  Cause: trapezoidal integration rings on every logic edge of the VDTC (visible
  on UP and DNB as a 2.5 GHz oscillation after each edge), and the ringing drives
  the charge-pump switches, so false charge reaches VG every cycle. Fix:
  `method=gear` for every simulation (`[spice]` in signoff/revdtc.toml); the same
  deck, run by hand with the first-cut VDTC, then settled 2.3 mV from VREF.
- **The start-up bench stopped on "timestep too small" at 0.48 us, with VIN near
  0.44 V.** Cause: the sub-threshold logic and bias found no converging step.
  Fix: a 1 Tohm shunt on every node (`rshunt=1e12`, under 2 pA a node).
- **The step bench stopped on "timestep too small" at 17 us in the lock-start
  replica.** Cause: the replica's forcing source (gain 1000) sees its own output
  again through the replica's Cc, a loop gain far above one in the transient.
  Fix: 1 uF on the replica's drain, which keeps that loop below unity.
- **The near-lock decks lost the replica's gate voltage after `reset`.** Cause: a
  `let` vector belongs to the plot of the run that made it. Fix: copy it into a
  `set` variable before `alterparam` and `reset`.
- **Copies made with m= on a kit device do not average their mismatch.** Eight
  seeds of an nfet_01v8 W 1 / L 1 with m=100 spread 6.5 % in current against
  10 % for one device, while one W 100 device spread 1 % (a hand-run deck on
  the kit's mismatch models, 2026-12-21). So every m= array in these schematics
  (the pass cell, the pump units, the VDTC tail) carries about the mismatch of a
  single unit: pessimistic, never optimistic. The lock-start replica and the
  regulator's pass cell each draw their own, so the replica's gate voltage
  spreads 1.054-1.088 V over the 20 samples at tt and can miss the pass cell's
  own lock value by about 20 mV. The error bench therefore sees VOUT move from
  +15 mV to as much as +38 mV in the first 30 ns (sample 4) before the loop
  pulls it in; every sample has settled by 2.5 us, ahead of the 3-4 us average
  (full run, 2026-12-21).
- **The step bench's settle windows after each 10 to 1 mA edge read 1 mV.**
  Cause: with phases chained in one transient, the windows ran 12.5 ns into the
  next phase's edge. Fix: segments of 141 clock periods.
- **Figure names of the step phases came out garbled.** Cause: ngspice reads a
  `foreach` word such as `87p5` as 87 pF. Fix: labels that start with a letter
  (`at87p5ns`).
- **Edge times past 100 us lost 0.5 ns.** Cause: `echo` prints six significant
  digits. Fix: the phases run in descending order, so that every time below
  100 us is exact and the segment past it has whole nanoseconds.
- **The loop-damping bench read 41.6 deg at ss_hot, VREF 1.0 V, 0.1 mA.** Cause:
  it took the largest excursion anywhere after the dip, and at light load and
  hot VOUT creeps by about 1.5 mV over several microseconds and drops back,
  with or without a step (a 30 us run with no step). Fix: only the first lobe,
  within six times the dip's own time, and a floor measured before the step as
  well; the creep itself is open (README, known issues). A 2 us lead-in after
  the near-lock start was also too short there: 6 us.
- **The bias bench read an 8.0 us start-up at ss_hot, 1.98 V, the end of its
  run.** Cause: NC was still settling at 8 us. Fix: a 20 us run.
- **`make test` stopped before signoff started.** Cause: Tcl's `exec` takes
  `2>@1` only as its last word, not inside a pipeline. Fix: `|&`, and a run that
  does not start is reported and fails.
- **signoff refused pending rows for the two unmet stretch rows.** Cause: a
  stretch row gates nothing, so nothing fails under its row. Fix: they stand as
  a note in signoff/pending.

- **The loop-damping bench read the light-load creep as ringing.** At ff_hot, 0.1 mA, VREF 1.3 V the
  level drifted 0.69 mV between the windows before and after the step, more than the 0.30 mV floor,
  and the measured ring was VOUT returning to its level before the step. Cause: one run holds both the
  step response and the creep that the pump shows with no step at all. Fix: two runs from the same
  near-lock start, with and without the step (alterparam and reset keep the mismatch), and the ringing
  read on their difference.
- **A 3 us lead-in was too short for the difference.** With the edge 3 us after the near-lock start at
  ff_hot, 0.1 mA, VOUT was still moving by 3-4 mV, and the response read 51.7 deg from a lobe that
  was the two runs' limit cycles out of step. Fix: the edge 6 us after the start, as before.
- **The load-regulation bench read its 0.1 mA value while VOUT still crept.** Cause: 5-6 us after a
  start forced to VOUT = VREF, VOUT still moved by about 2 mV at ff_hot. Fix: a 15 us light plateau
  (delta 3.84 mV at ff_hot on the schematic, 1.96 mV on the extracted core with the short one).
- **The step bench took each settle row's final value inside the window it judged.** Fix: 8 us
  plateaus; windows from 5 to 7 us after the edge, the final value from 7 to 8 us. The longer
  segments (161 clock periods) put the 12.5 ns phase past 100 us, where echo's six digits lose
  0.5 ns; the phases now run 87.5, 75, 62.5, 50, 37.5, 12.5, 25, 0 ns, so that every time past 100 us
  is a whole nanosecond.
- **The ideal bias source put IBIAS at 534 V in the start-up bench's operating point.** Cause: an
  ideal 1 uA source from VIN with VIN at zero. Fix: every bench feeds IBIAS through a kit pfet mirror
  on VIN (benches/ibias_source.inc), so IBIAS stays below VIN.
- **The finger merge refused the pass cell's extraction.** Cause: Magic writes a dummy's perimeter of
  1343 um as `ps=1.343k`. Fix: a trailing k is read as a thousand; any other suffix still fails.
- **The pass bench read Cc from the MIM instance**, which a drawn cell does not have. Fix: the
  gate-to-output capacitance from the AC current into the held VOUT.
- **`make sim` on a fresh clone stopped at once** ("extracted of revdtc: there is no file
  build/extracted/revdtc.merged.spice"), and so did every other target that simulates. Cause: only
  `make test` ran `make layout` and `make extract`. Fix: the GDS, LEF and extraction of each cell
  are file targets on their layout scripts, the leaves' GDS for the top, the schematics,
  signoff/top.toml and tools/merge_fingers.tcl; every simulating target depends on the merged
  netlists, which are reused until a source changes.
- **File targets alone would let a planted fault run on the unpatched cell** (found in review of
  the rework above, not seen in a run). Cause: a fault patches a copy of the project and its build
  folder; a build folder copied after the patch, or with later times kept, makes the GDS look newer
  than the patched script, and make reuses it. Fix: `make layout` and `make extract` (and
  `make test`) remake every cell whatever the times.
- **The mismatch summary refused a run with `--at`.** Cause: signoff names such a sample "ss_cold
  vref=1.0 sample 1" and its folder ss_cold_vref_1.0_sample_1. Fix: tools/mc.tcl reads the set
  point as part of the corner.

## Preprocessing stage

- **The first cut drew 7.8 uA at VREF 1.2 V, tt.** Cause: the diode load
  (W 5 / L 8) was too strong for the follower. Fix: diode W 3 / L 8, 4.9 uA.
- **At VREF 1.0 V, ss_cold, the stage current falls to 0.23 uA and its output
  resistance rises to about 150 kohm.** Cause: 1.0 V is below the follower
  threshold with body effect plus the diode threshold at -40 C, so both devices
  sit in weak inversion whatever the sizing. Into the VDTC pair's gates the
  output then settles to 1 % in 291 ns, a pole near 2.5 MHz (doc/blocks.md).
  Open; the function row holds there (0.20 mV), and the model's phase margin
  must be checked at that point.
- **The error at VREF 1.0 V spread with a standard deviation of 3.71 mV (ss_cold, 0.1 mA, 20
  samples, whole extraction), against the 2.5 mV budget.** Cause: not this stage, whose own
  offset is 1.13-1.24 mV at VOUT at every corner and both VREF ends, but the VDTC's input pair
  (pfet_01v8_lvt, 150 um2 a side, 10.9 mV um: 1.26 mV at its input; 1.20-1.32 mV measured),
  which this stage's K_PRE of 0.53-0.60 at VREF 1.0 V turns into 2.0-2.3 mV at VOUT, and the
  pump: the core with bias and pump as load reads 2.64-3.02 mV, and the other 2.40 mV at
  ss_cold comes from the pump's up and down currents, each spread 17 %, whose difference acts
  over the 1.4-3.4 ns overlap (doc/blocks.md, runs of 2026-12-22). Sizing cannot raise K_PRE
  there: follower and diode both sit in weak inversion (gm/I 36/V and 23/V at ss_cold), and
  follower W 40-160 um with diode L 8-16 um gives 0.55-0.58 (operating-point sweep). Open. On
  copies of the whole extraction, the same seeds: a cross-coupled pair beside each diode
  (K_PRE 0.55 to 0.70 at ss_cold) cut each sample to about 0.77 of its value (3.71 to
  2.85 mV), but the loop gain rose with K_PRE and the damping at ss_cold, VREF 1.0 V, 0.1 mA
  fell from 50.3 to 35.3 deg; the VDTC pair as pfet_01v8 (5.9 mV um) gave 2.76, 2.46 and
  3.05 mV at ss_cold 0.1 mA, tt 0.1 mA and ss_hot 20 mA, with 55.9 deg of damping, but its
  tail VSD at ss_cold is 0.099 V at VREF 1.0 V and 0.015 V at 1.3 V, where the VDTC gives no
  pulse. Next: the pump's up/down spread (its 0.49 um2 current sources and the bias legs that
  feed them), and a cross-coupled load with the loop gain taken back elsewhere.
- **The output resistance first read 4.6 kohm instead of 11 kohm.** Cause: the
  follower's Cgs carries a VOUT step straight to VINN. Fix: measure with a
  current step through a 10 Mohm probe, which is switched out for the DC sweep.
- **A 1 Mohm probe held VINN at 0.45 V with VOUT at 0 at ss_cold, VREF 1.0 V.**
  Cause: the branch carries only 0.1 uA there. Fix: 10 Mohm, biased near the
  output level.

## VDTC

- **The pump's up/down spread, acting over the overlap, set the error's tail at
  VREF 1.0 V.** Failed: the error bench with 100 samples at ss_cold, VREF
  1.0 V, 1 mA (the second record of `make mc`) gave a standard deviation of
  4.83 mV and +16.87 mV at sample 42, five samples over 10 mV; the sweep of
  `make error-sweep` found 4.2 mV and 10.0-10.65 mV at worst at ss_hot at every
  load (whole extraction with both cells' fill, 2026-12-22). Cause: in sample 42
  the DNB pulse ran 7.6 ns against UP's 3.7 ns in every cycle while VG stood
  still, so the pump's source gave about half the sink's current, and the loop
  rested where the pulse-width difference made up for it; the overlap, 3.2-3.6 ns
  at the slow corners as drawn, multiplies every such spread. Fix: the overlap
  delay's weak nfet at L 3 instead of 4: the overlap at zero error is 2.88-3.18 ns
  at ss, 1.99 ns at tt and 1.29-1.60 ns at ff, and +-0.5 mV still give
  pulse-width differences of the right sign at every corner (core bench in the
  final run of the README). L 2 went further (overlap at zero error
  2.26-2.53 ns at ss, 1.03-1.25 ns at ff, +-0.5 mV still of the right sign at
  every corner; at ss_hot, VREF 1.0 V, 2.97 and 3.01 mV at 0.1 and 20 mA, worst
  8.21 and 8.35 mV) but failed the loop's damping bound at ss_cold, VREF 1.3 V,
  0.1 mA: 41.7 deg in the CI run of commit 7d08767, where the two runs' pump limit
  cycles left a floor of 0.52 mV against a ring of 0.47 mV. The same point read
  42.3 deg at L 4 with the fill and 64.8 deg at L 3; at L 3 every point of
  loop.toml reads at least 57.3 deg and the error at ss_hot, VREF 1.0 V, 3.80 and
  3.84 mV, worst 8.50 and 8.93 mV (spot runs on copies, 2026-12-22). The spread of
  the pump's currents themselves (17 % each way, doc/blocks.md) is still to be
  cut; it is the lever that does not touch the loop.

- **Resetting the timing nodes behind a series evaluate switch cut K_VDTC to
  0.08 ns/mV.** Cause: the mirror output went into triode during reset, and at
  CLK rise the node lost 0.5 V to channel-charge sharing. Fix: no series switch;
  the node discharges to VSS after its crossing, and a self-timed reset pulse at
  CLK rise (a latch held until both detectors read high) recharges it.
- **The first input pair (W 40 / L 3) ran in moderate inversion, gm/I 13/V.**
  Fix: W 300 / L 0.5 in 30 fingers, gm/I about 20/V.
- **A detector pfet of L 0.5 tripped 1.16 V below VIN, L 0.15 about 0.7 V.**
  Fix: W 4 / L 0.25, 0.97 V at tt.
- **The overlap delay, a chain of long-channel inverters, gave 9 ns instead of
  1 ns.** Cause: long sky130 pfets have a high threshold and the chain crawls.
  With a 9 ns overlap the closed loop settled 14 mV from VREF, since the pump's
  up/down mismatch acts over the whole overlap. Fix: one weak-nfet stage and a
  skewed inverter, 0.9-2.3 ns over the corners.
- **A long starving nfet under a switching device collapsed the delay to
  0.5 ns.** Cause: its channel charge shares with the output. Fix: long devices
  only in the switching position.
- **The supply current is 14.3-17.5 uA against a 12 uA block budget.** Cause:
  with the folded input the mirror outputs draw the timing-node recharge,
  2 C_T VIN fs (about 3 uA), on top of the 8 uA tail. Open; the ground current
  row still has margin.

- **The VDTC's reset no longer follows the plan.** The plan held both timing
  nodes at VIN through the CLK-low half; the design recharges them in a
  self-timed pulse after each CLK rise (about 2.3 ns at tt), and UP and DNB stay
  idle while CLK is low. The change had its own review (design_review.rst,
  DR10 and DR11).
- **With the tail starved the reset shrank to a 0.29 ns runt.** With IBIAS at
  0.1 uA neither node crosses within a period, so both detectors still read
  high nodes at the CLK rise and S rose straight from CKB. The nodes then
  started each evaluation from where they were, 1.51, 1.19, 1.08 and 1.03 V at
  four successive rises. Fix: CKB reaches the NOR3 through a four-inverter
  delay with a weak long nfet, so the reset lasts at least 1.49 ns and the nodes
  return to VIN every cycle (vdtc bench, tt, starved run before and after,
  2026-12-21). The delay's slow edge adds about 0.6 uA of crowbar current.
  Once drawn, the delay doubled (3.8 ns at ss_cold), so its nfet went from
  L 4 to L 2 (see Layout).

## Layout

The drawn wiring of the VDTC came out at about five times the schematic's
estimates (468 fF against 92 fF on the estimated nets), which set most of what
follows. The figures in this section come from the vdtc bench (`signoff sim`,
extracted and `--schematic`) at the corners named, and the CPU times from the
function bench at tt, all run while drawing on 2026-12-21. Block figures of the
finished cells are in blocks.md.

- **Extracted, UP stayed high about 1 ns past the CLK fall at ss_cold and
  ss_hot (1.69 V on UP 1 ns after the fall, at +-100 mV).** Cause: the minimum
  nfet XEN1 cleared EV and its 19 fF of drawn wiring in 0.39 ns, behind a
  minimum clock-buffer pfet. Fix: XEN1 and XCK1 W 1.5 um; UP is then below
  5 mV 1 ns after the fall at every corner.
- **Extracted, T_MIN reached 28.7 ns at ss_cold against the 25 ns budget.**
  Cause: 20 fF of drawn wiring on each timing node (5 fF estimated), and the
  reset-minimum delay, whose CD2 node doubled its delay to 3.8 ns and so
  outlasted the normal reset. Fix: timing capacitors 4.2 um instead of 5 um
  square (39 fF instead of 54 fF), and the delay's weak nfet L 2 instead of 4:
  24.2 ns at ss_cold.
- **The extracted regulator simulated 2.6 times slower than the schematic**
  (5.2 against 2.0 CPU minutes for the 30 us function bench at tt). Cause: the
  input pair drawn as 66 fingers of 9.38 um, each an instance in the flat
  extraction. Fix: 8 fingers of 37.5 um a side (18 instances with the dummies):
  the VDTC bench took 25 % less CPU time at tt, with the same figures. The whole
  sign-off still takes about 240 CPU minutes, 37 minutes on 8 cores (README).
- **The whole sign-off took 37 minutes on 8 cores, against CI's aim of 30**
  (CI run of 2026-12-21, commit 9f54220: 240 CPU minutes). Cause: Magic's flat
  extraction still gave every drawn finger an instance of its own (140
  transistors in the core against 81 in its schematic); the function bench ran
  30 us where every corner locks within 2 mV by 7.6 us; and the three
  configurations ran one after another, each leaving cores idle at its end.
  Fix: `make extract` merges the parallel fingers of each device into one
  instance with `m` and `mult` (tools/merge_fingers.tcl; 83 transistors), the
  function bench runs 15 us, and loop.toml runs beside revdtc.toml. On the
  error bench at tt, sample 1, the merged netlist took 14.1 s instead of
  18.9 s; with mismatch off, VOUT stayed within 0.37 mV of the unmerged
  netlist's over the run (0.15 mV rms), and the core offset at ss_cold read
  0.279 mV on both. The step bench at ff_cold gave 170.8 against 170.9 mV of
  undershoot and 167.3 mV of overshoot on both. The CI run of 2026-12-22 (commit
  e8a36ae) then took 19 minutes (1151 s, 1145 s of it the sign-off).
- **Merging fingers into one device of W = n w and nf = n failed at tt**:
  ngspice stopped on a negative Vsat in the mirror (4 fingers of 1.25 um, l 10).
  Cause: the kit's models are binned by the device's W, so W 5 with nf 4 takes a
  bin that does not hold at 1.25 um a finger. Fix: each finger's own W with
  `m = n`, and `mult = n`, from which the kit's model draws the mismatch of the
  whole device.
- **Magic DRC errors at the four corners of the pre stage's guard ring
  (mcon.1, mcon.2, met1.1).** Cause: with full via coverage the contact strips
  of two sides meet at a corner. Fix: 90 % coverage, and the metal-1 ring
  closed with four plain rectangles.
- **A procedure named `port` in a layout script hid Magic's own command.** Fix:
  renamed.
- **Extracted VDTC offset -0.67 mV against -0.07 mV on the schematic.** Cause:
  the VTP track ran 2.7 um from the pair's VINN line (0.98 fF, with nothing
  matching it on VINP), so each fall of VTP kicked VINN through its source
  resistance. Fix: VSS shields outside the VTP and VTN tracks: -0.05 mV.
- **VTP/VTN wiring of 47 fF each.** Cause: tracks across the whole mirror row,
  0.3 um from DRP and VSS. Fix: mirror order DP DN OP ON ON OP DN DP, VSS
  between DRP and VTP, 0.9 um spacing: 20 fF.
- **DRP/DRN 92 fF and TAIL 101 fF of wiring.** Cause: contacts over the full
  height of the pair's fingers. Fix: contacts over the middle 45 %: 68 and
  56 fF.
- **Logic nets up to 90 um long (EVB, EV, CKBD).** Fix: the logic placed in
  signal order, longest net 56 um, logic wiring 280 to 240 fF.
- **Design-rule faults met while drawing the VDTC, each fixed in the script:**
  an n-gate via stack 0.115 um from the source metal (m1.2), unused gate pads
  under the metal-1 minimum area (m1.6), metal-2 notches between via pads on one
  channel track (m2.2), abutted MIM capacitors (m4.2, capm.2b_a, capm.11), port
  labels on vias that Magic moved (LVS: port VSS has no label), and a dummy-gate
  strap that no longer reached its column once the contacts were shortened
  (LVS: an extra pfet, TAIL split).

### The drawn core repaired

- **The VDTC's GDS declared no ports.** Failed: read into a fresh Magic and placed in a parent, the
  cell extracted as `.subckt revdtc_vdtc VSS`, seven of its eight ports gone. Cause: the layout
  script defined `proc port`, which hid Magic's own `port` command, so the labels were never made
  ports. Fix: the procedure is `pin` (label, then `port make N` in the schematic's order); the same
  test now extracts `.subckt revdtc_vdtc VIN VSS CLK VINP VINN PT UP DNB`.
- **Ring corners broke Magic's contact width rule.** Failed: the first full-metal guard rings gave 8
  `licon.1`/`mcon.1` errors at their corners. Cause: each side's contact strip stopped on the
  other side's centre line, leaving a notch of 0.085 um at each corner. Fix: the strips run 0.085 um
  past both ends, so the corners are filled squares.
- **A timing capacitor too close to the VTP riser.** Failed: Magic's `capm.11` (MIM to unrelated
  metal3, 1.34 um) with the capacitors at x = 8.5 um. Fix: capacitors at x = 9.0 um.
- **Matched tracks with unequal spans were not matched.** Failed: in the first two-row mirror
  (five tracks a row, order reversed between rows) VTP carried 24.25 fF and VTN 25.68 fF, and
  VTP's share of coupling to VSS was 1.5 fF less. Cause: the track beside the VSS source track was
  VTP's short span (21.5 um) in one row and VTN's long span (64.5 um) in the other. A second order
  (VSS between every drain net) made the VTP and VTN totals equal but left DRP 0.35 fF more
  coupling to VTP and VTN than DRN, because the columns only cross the tracks whose spans reach
  them. Fix: the diode drains (DRP, DRN) go inward to the gate tracks between the rows and only
  VTP, VTN and VSS go outward, so no DRP or DRN wire meets a VTP or VTN wire but where the risers
  cross the gate tracks. Result: C(DRP,VTP) 0.973 / C(DRN,VTN) 0.982 fF, C(DRP,VTN) 0.649 /
  C(DRN,VTP) 0.652 fF.
- **Equal couplings showed an offset the old layout had hidden.** Failed: on the symmetric mirror
  the core offset at tt rose from -0.15 mV (old cell, same bench and circuits) to -0.63 mV.
  Cause (found by swapping capacitor groups between the two extracted netlists): the old cell's
  unequal DRP/DRN-to-VTP/VTN coupling (DRN 0.49 fF more) happened to cancel about 0.45 mV of the
  offset that the logic's own asymmetries give; the largest of those is RSTB's channel track,
  which ran from the axis to the right only, so that VTN coupled 0.335 fF to it and VTP 0.206 fF.
  Fix: RSTB's track reaches as far left of the axis as right over the timing nodes (both 0.33
  fF); -0.43 mV at tt. The rest comes from the logic rows, which are not mirror images past the
  first stages (SN2 22.1 fF against SP2 20.5 fF).
- **The fault check cannot run on a layout outside build/layout.** With `-D layout_dir=...` the
  planted fault's `make layout` writes build/layout in its copy while LVS reads the other folder,
  so the fault "no item of lvs went from pass to fail". The fault itself is caught: the patched
  preprocessing stage gives "the ports VINP and VINN are shorted" in `signoff extract`.
- **A fill-block layer corrupts the capacitance extraction.** Failed: with Magic's `fillblock`
  painted over the pair, the mirrors and the capacitors (GDS 62/24, 105/52, 107/24, 112/4, 117/4),
  the sign-off's extraction gave VTP 8.2 fF of wiring capacitance instead of 25.3 fF, DRP 26.2
  instead of 56.6 fF, VTP to VSS 3.3 instead of 14.6 fF. Cause: reading the GDS, Magic turns each
  metal fill-block layer into that metal's obstruction type wherever there is no metal, and its
  extraction treats the obstruction as a shield between the wires and the substrate. The
  diffusion block (`obsactive`) cannot be painted over devices at all (Magic: "can't overlap
  those layers", and the n-tap under it stops counting). Fix: none in the cell; the fill block is
  left out, so that the extraction stays true. Either symmetric dummy fill drawn as tied metal, or
  a fill-exclusion marker added above the signed-off cell (at the chip, after extraction), is
  still to be chosen.

### Dummy fill in the VDTC

The VDTC now carries its own fill (layout/revdtc_vdtc.tcl, DUMMY FILL), drawn in mirror pairs
about the axis so that the chip's fill cannot land unevenly beside the matched parts. The kit's
fill (`generate_fill.py` with the `wafflefill` style of `sky130A.tech`) adds li and metal1-4 in
2 um squares 0.8 um apart, 3 um from wiring, then 1 um, 0.58 um and 0.3-0.5 um squares down to
0.3-0.5 um from wiring, and metal5 in 5 um and 3 um squares 1.6 um apart, 3 um from wiring; its
density targets are 35-60 % (metal5 45-76 %, `check_density.py`). The cell draws the coarse
squares: li and metal1-4 on one grid, one row on the input pair's centre, each square 3 um from
its layer's wiring (1.34 um more from the MIMs on metal3), joined to its neighbours by 0.5 um
necks and to the square above by a via; metal5 ties down to the metal4 squares under it; metal4
straps from the outer column tie all of it to the VSS spines. Only squares so tied are drawn: 6
of 26 free places on metal1, 114 of 146 on metal2, all on metal3-5 (332, 674, 96), none of the
152 on li, which has no metal1 square above it to tie to. Figures from `make layout extract`,
the extracted `revdtc_vdtc.spice` (capacitors summed a net), `signoff sim signoff/core.toml
core --corner tt,ss_cold -j 2` (before: `-D extracted=` a copy of the previous commit's
extraction) and the function bench at tt on the whole extraction (`signoff sim CONFIG
function --corner tt -j 1`, CONFIG a scratch copy of revdtc.toml naming either extraction),
2026-12-22:

| figure | before | after |
|---|---|---|
| VINP, VINN | 17.91, 17.87 fF (0.23 %) | 26.17, 26.33 fF (0.60 %) |
| DRP, DRN | 56.64, 56.63 fF (0.02 %) | 73.86, 74.15 fF (0.39 %) |
| VTP, VTN | 25.31, 25.26 fF (0.17 %) | 34.23, 34.14 fF (0.26 %) |
| VDTC wiring, all nets | 585.7 fF | 771.0 fF |
| core offset, tt / ss_cold | -0.43 / -0.46 mV | -0.30 / -0.37 mV |
| gain, tt / ss_cold | 0.172 / 0.248 ns/mV | 0.194 / 0.282 ns/mV |
| t_min, tt / ss_cold | 19.6 / 26.9 ns | 22.0 / 30.0 ns |
| function, tt, VREF 1.0 / 1.2 / 1.3 | 0.49 / 0.48 / 0.29 mV | 0.44 / 0.39 / 0.87 mV |

Magic DRC in the script, `signoff run signoff/core.toml --only drc,lvs` and `signoff run
signoff/top.toml --only drc,lvs,pex` pass. The extracted VDTC has 45 nets before and after.

- **Floating squares made the extraction too large to simulate.** Failed: all the kit's passes
  drawn as floating squares gave 21,800 squares, each its own net, and 170,000 capacitors in the
  VDTC's extraction; the coarse and medium passes alone gave 2,200 nets and 19,800 capacitors,
  and the core bench's first transient took 8 minutes against 3.6 s. Cause: Magic extracts each
  floating square as a net with its couplings. Fix: the squares are tied to VSS, so they add no
  net, only capacitance to VSS.
- **Mirror-only fill left the input pair unequal.** Failed: VINP 28.33 fF, VINN 27.58 fF (2.7 %),
  VTP and VTN 1.0 % apart. Cause: the pair's halves are a half turn of each other, not mirror
  images, so a fill mirrored about the axis alone met VINP's and VINN's vias at other heights.
  Fix: a grid row on the pair's centre, and over the pair a square only where its half-turn
  image is free too; VINP and VINN then 0.60 % apart.
- **Fill against a MIM.** Failed: Magic's `capm.11` (1.34 um from a MIM to other metal3) on the
  metal3 squares beside the timing capacitors. Fix: the MIMs keep metal3 squares 1.34 um off.
- **Dangling metal5 necks.** Failed: `met5.1` where a neck ran to an untied square. Cause: metal5
  squares were not joined through their necks when ties were counted. Fix: necks join squares on
  every layer, so a neck only meets a drawn square.
- **The kit's fill types are not used.** Magic's `m1fill`..`m5fill` read from GDS datatype 28
  connect like metal but have heights and no capacitance rules in `sky130A.tech` (its
  capacitance rules name `allm1`, which leaves `m1fill` out), so drawn as such they would shield
  like the fill block above; the squares are drawn on the drawing layers. Read from the
  technology file, not tried in an extraction.
- **Still open.** The fill costs capacitance: 9 fF on each timing node, 17 fF on DRP and DRN,
  8 fF on VINP and VINN. Builds without one layer (which also drops what ties through it) put
  VTP's at 2.5 fF from metal3 and below, 3.4 from metal4 and 3.0 from metal5 over the MIMs' top
  plates, and DRP's at 9.4, 6.4 and 1.4 fF. t_min reaches 30.0 ns at ss_cold against the 25 ns
  budget (26.9 ns before); smaller timing capacitors may take it back (not tried). The kit's finer
  passes can still place floating squares 0.3-3 um from wiring and on the li, metal1 and metal2
  places left untied; a fill exclusion over the matched parts would keep them out, but a
  fill-block layer reads back as obstruction in the sign-off's extraction (above). Painting
  Magic's `fillblock` type over the whole VDTC before `gds write` wrote no fill-block layer
  into the GDS at all, and the extraction came out identical, capacitor for capacitor (a
  scratch copy, 2026-12-22); why is not found. The top cell's LEF now has a metal5 obstruction over the VDTC.

### The pass cell

- **One-sided gate bus impossible at L 0.15.** Planned: gate contacts on the inner side of each row
  only (topc/botc), source straps in met1 out of the other side. Cause: below L 0.26 the kit's pfet
  generator forces alternating gate contacts for nf > 1 and ignores topc/botc, so every row has
  gate pads on both sides. Fix: a met1 gate bus on each side of each row (gA, gB, gC), joined by
  met1 bars beyond the row ends, and sources and drains lifted to met2 strips that cross the buses.
  The dummies are the end fingers of the same generated row (nf = 122), whose pads fall on the
  side their neighbour leaves free, so each is tied to VIN beside the bus.
- **Separate nf = 1 dummies do not line up.** A probe of the generator with one gate contact
  (topc 1 botc 0) put the diffusion 0.18 um off centre and the contacts 0.22 um from the gate
  instead of 0.24 um. Cause: the generator centres the device's bounding box, contacts included.
  Fix: dummies drawn inside the row, as above.
- **Wide-metal spacing in Magic's full rules (376 errors on the first draw).** Drains stopped
  0.2 um from the VIN met2 plane, the VOUT band ended 0.2 um from the plane's side, the VG island
  sat 0.3 um inside the VOUT met3 plane and the VG met4 bar 0.3 um from the MIM bottom-plate met4
  strips. Cause: metal wider than 3 um needs 0.28 um on met2 (met2.3a/b, which also counts the
  last 0.28 um of a narrow strip joined to the plane) and 0.4 um on met3 and met4 (met3.3d,
  met4.5b). Fix: drains end 0.6 um short of the plane, the plane's hole clears the first source
  strip by 0.28 um, the met3 hole round the island is 0.45 um, the VG bar keeps 0.46 um.
- **A single-cut VG stack.** The first drawn stack from the met4 bar to gB had one via2 cut,
  about 3-4 ohm alone, more than the whole gate strap. Fix: 16 via1, 12 via2 and 16 via3 cuts
  (under 1 ohm by the kit's typical via resistances).

### The top cell

- **The top cell shorted VIN to VSS.** Cause: the VIN trunk on the right
  edge started at the VSS rail's upper edge, and abutting shapes on one layer
  join. Fix: the trunk starts 1 um above the rail.
- **The pump's pfet array came out as a net of its own in the top cell's LVS
  (33 pfet bodies on an unnamed well).** Cause: the pump's VIN is a metal1 ring
  inside the cell, which no strap reached. Fix: each of the pump's rings taken
  out of the cell on metal1 below the pulse lines' metal3, then up to the VIN
  rail or down to the VSS rail on metal4 beside the cell.
- **Magic met3.2 between two via stacks of one net** (VG, at the pump's pin)
  and between the end stacks of two signal pins. Cause: stacks 0.8 um square
  on tracks 0.8 and 1.0 um apart. Fix: the upper channel starts 1.5 um above
  the VDTC, and the lower channel's tracks are 1.2 um apart.
- **A metal4 strap painted over its own rm4 marker left no resistor** in a
  first trial of the output strap: Magic replaced rm4 by metal4 and the array
  joined the pin directly. Fix: the marker alone between the two metal4
  pieces.
- **The two circuit faults no longer reached anything that runs.** Failed: the
  patches of the pass cell's and the top's schematics (Cc entered small, the
  VDTC's inputs swapped) no longer applied, and applied they would have changed
  only schematics, while every row simulates the whole extraction. Fix: each
  slip is drawn as well as entered: the pass cell's script places one MIM unit
  where two rows of five belong, and the top cell's script places the VDTC 5 um
  above the preprocessing stage with the two input straps crossed in the
  channel. Each fault remakes the copy's layout and extraction before its row
  runs. On patched copies: pm_light_tt 22.2 deg against 45 (model bench, tt),
  function_tt 1200 mV against 10 (function bench, tt), and the patched top
  still matches its patched schematic in LVS (spot runs, 2026-12-22).

### Dummy fill over the preprocessing stage

Metal3 to metal5 carry no wiring over the stage, so the script fills them with
the kit's coarse squares (2 um at 2.8 um on metal3 and metal4, 5 um on metal5
over every third), columns mirrored about the axis with one on it, 1.5 um inside
the cell's edge, tied to VSS through a metal3 spine and a via onto the shield
between the VINP and VINN pins. Metal1 and metal2 have no place 3 um from wiring.

- **Fill over the crossovers loaded VINP and VINN unequally.** Failed: with
  every row drawn, VINP read 25.7 fF and VINN 25.3 fF (1.7 %), against 18.9 fF
  each before. Cause: in each crossover one net runs in metal2 and its twin in
  metal1, and a metal3 square sits nearer the metal2 one. Fix: no row over
  either crossover; VINP 20.83 fF and VINN 20.81 fF (extracted revdtc_pre,
  2026-12-22). DRC and LVS of the core and the top cell pass (`signoff run
  --only drc,lvs`).

## Bias and charge pump

- **Bias start-up took 6-7 us.** Cause: the 0.25-0.5 uA legs slew 1 pF
  decoupling capacitors held at their own rails. Fix: a capacitor-coupled
  start-up node holds PB and PC low until NB is up (2.8-4.8 us).
- **NC sat 44 mV above NB, leaving the NB-leg source device in triode.** Cause:
  the NC diode was too short. Fix: L 8 to 16 um.
- **Net charge per cycle was 5 fC with L = 1 um source devices.** Cause: the
  channel charge of the switched source device returns through VG after each
  pulse. Fix: shorter source devices, with the nfet sized so that the up and
  down tails cancel at VG 0.9 V (1 fC or less).
- **Up/down current mismatch was 28 % sigma (5 samples, tt).** Cause: each bias
  leg held a single unit of the charge-pump source device (0.3 um2), 1/20 of
  the pump's area, in moderate inversion, and NB chained through a pfet copy of
  the PB stack. Fix: the reference is a unit of the sink stack, PB is mirrored
  once from it, and the units run in strong inversion at about 1 um2 each:
  9.1 % sigma over 30 samples at tt (doc/blocks.md).
- **A single L 30 nfet has no model.** Fix: two L 15 devices in series for the
  NC diode.
- **Bleeder currents on the switched stack nodes doubled the net-charge
  spread.** Cause: a unit lifted above its drain conducts in reverse into VG.
  Fix: removed.
- **Net charge per cycle reached 4.2 fC at ss_hot with VG 0.3 V below VIN.** Cause:
  after each pulse the stack nodes kept charging slowly from VG through the unit
  and cascode (sub-threshold creep), and near a rail VG clipped that creep on one
  side only. Fixed with the redrawn pump below.

### The redrawn pump

- **The pump put -7.6 fC a cycle into VG with VG 0.15 V below VIN at ff_hot
  (+8.4 fC 0.15 V above VSS).** Cause: with the switch at the rail end, the
  matched source device keeps conducting after the switch opens, so the charge
  of its source node, about 10 fC (as much as the 1 ns pulse itself), comes out
  of VG after every pulse; near either rail VG clips the stack nodes of the
  polarity nearest it, which loses that tail and 20 % of its current, while the
  other polarity keeps both. Fix: the switch between the source device and the
  cascode, so that the source drains only its own node when off; the source at
  a low VDSsat (90-93 % of its current 0.15 V from the rail); a minimum switch
  and a small cascode; the stack nodes as shared diffusion.
- **The first pump with the switch in the middle sank no current.** Cause: its
  inner nodes were named nb and pb, which SPICE reads as the ports NB and PB.
  Fix: n1, n2, p1, p2.
- **Switches of L 0.15 um leaked 130 nA into VG at ff_hot (13 fC a cycle).**
  Cause: with the source and cascode on while idle, the switch alone blocks,
  with no stack below it. Fix: L 0.2 um, 2 nA.
- **One switch for all ten units put 4-5 fC more into every pulse.** Cause: the
  ten source drains on one node, which VG recharges at each turn-on. Fix: a
  switch in every unit.
- **With separate contacted diffusion on each stack node the net charge spread
  +-3 to 4 fC over VG at the hot corners; unit stacks of one width lost 20-25 %
  of their current 0.15 V from the rails.** Cause: stack-node junctions; a
  narrow source device has a high VDSsat. Fix: one strip of diffusion a unit,
  the narrow switch on its upper edge, 0.075 um clear of its wider neighbours.
- **The drawn pump gave 4.2-4.5 fC a cycle at ss_hot against 2.0 fC on its
  schematic.** Cause: the generator's contact columns with metal1 on every
  stack node, and the kit's perimeter convention (gate edges count), about
  double the stack nodes' capacitance of the schematic's estimate. Fix: no
  metal1 on the stack nodes (3.3 fC), then source devices of half the area at
  the same W/L (nfet W0.7 L0.7, pfet W1.4 L0.35), whose junctions set the
  charge (1.88 fC at ss_hot on the extraction, +0.9 to +1.5 fC at mid-range).
- **The drawn pump's net charge sat +0.9 to +1.5 fC at mid-range at every
  corner, about 1-2 mV of offset in the loop.** Cause: the source's stack
  nodes larger than the sink's. Fix: sink cascode W1, source cascode W1.5
  (were W0.6 and W2): +0.74 to +1.05 fC at mid-range, at most 1.70 fC at 0.2 V
  from either rail (signoff run signoff/cp.toml, 2026-12-22).
- **LVS: four extra nfets after the source devices shrank.** Cause: the
  dummies' inner node, an L-shaped merged contact too narrow for Magic to cut,
  no longer reached the metal1 plate that ties the dummy to VSS. Fix: a
  dummy's three devices stand apart, each with its own contacts. (The units'
  merged contacts are uncut too; their stack nodes are the shared diffusion
  alone, which is what the design wants.)
- **A switched metal2 line over the units added coupling into their stack
  nodes.** Fix: UP and DNB leave the arrays in metal3 at their two contacts and
  run outside the guard rings.
- **Magic: 11 poly-spacing errors with the rows 0.7 um apart.** Cause: a gate
  contact head 0.11 um from the next row's gate end. Fix: 0.85 um.
- **Magic crashed (segmentation fault) in its DRC check.** Cause: the cell that
  had been flattened into revdtc_cp was deleted. Fix: keep it in memory.
- **Clearing the stack nodes' contacts (erase, repaint diffusion) left
  diffusion slivers that broke poly.7.** Fix: remove only metal1 and mcon.

### The bias block with its own start-up

- **On a reference limited to VIN the block started at every corner without a
  start-up circuit, but 2.8-4.1 us after a 2 us ramp.** Cause: IBIAS rises to
  VIN until the cascode line NC is up, which pulls PC down through its sink and
  so starts the NC leg; the 0.26 uA legs then slew their 1 pF. Fix: a start-up
  circuit (kicks while a capacitor-coupled node is high, cleared by NB).
- **A plain pull-down on PC during start-up made it slower (6.7 us).** Cause:
  PC fell to 0.07 V and NC overshot to 1.33 V; both legs of 0.26 uA then took
  microseconds to come back. Fix: PC held only down to a pfet threshold, NC
  lifted by a follower to a VGS below its value: 1.2-2.9 us after the ramp.
- **The NB line, a current into the pump, needs a pfet source of 1 uA.** The
  PT diode's copy, cascoded by PC, gives 0.91-0.99 uA; no leg of its own.
- **Magic capm.11 with the MIM capacitors 25.5 um apart.** Cause: a
  neighbour's bottom plate 0.84 um from a capm edge (1.34 um required). Fix:
  26.5 um.
- **Magic met3.2 at the bottom-plate vias to the rails.** Cause: via squares
  reaching past the end of their strap. Fix: strap carried over the vias.

## Real-number model and its bench

- **The first model took 95 us of Icarus time per 0.1 ns step** (20 us of loop in
  20 s), so a phase-margin run would have taken minutes at every corner. Cause:
  vvp interprets every real operation and allocates a frame for each automatic
  call over dynamic arrays. Fix: fixed-size tables, static calls in the step,
  the clock rise taken inside the step at its own time, and a 0.5 ns step, which
  the exact pump charge allows: against 0.1 ns it moved the undershoot of a
  stand-in table by at most 0.24 mV over the eight phases, and the test loop's
  margin by 0.02 deg against 0.25 ns (model tests, 2026-12-22).
- **The phase-margin bench refused to run** ("step does not divide the
  sampling"). Cause: Icarus's `int'()` rounds to nearest, so `int'(x + 0.5)` was
  one too many. Fix: plain `int'()`, in the window averages too.
- **The pass deck lost its capacitance figures between analyses** ("&cgg: no
  such variable"). Cause: each ngspice analysis makes a new plot, and vectors
  made with `let` stay in the old one. Fix: the values travel in `set`
  variables.
- **The model bench did not see ngspice's error lines.** Cause: in a Tcl regular
  expression `\b` is a backspace, not a word boundary. Fix: `\y`; the bench's
  test "model: error line" caught it.
- **With Cc entered 10x small the model bench stopped with an error, so the
  planted fault was a crash, not a catch.** Cause: at 20 mA the loop gain stayed
  above 0 dB up to the highest tone, 2 MHz, and the margin bench stopped there.
  Fix: tones up to fs/3 (3.3 MHz), where the fault's crossover shows (44 deg at
  20 mA, tt); where |T| stays above 1 even there, the bench prints
  `pm_20ma_deg: not measured` and no figure, so that its row fails for want of
  it. With the fault, pm_light reads 12.9 deg at ss_cold and 19.3 deg at tt
  (`signoff sim` on a patched copy, 2026-12-22).

## Outside the conditions

- **VOUT overshoots 434 mV (tt) when VIN returns from a sag into dropout.** With
  VIN at 1.2 V the pass device cannot hold VOUT, so the loop drives VG down to
  17 mV; when VIN comes back in 1 us, VOUT follows it (1.634 V peak) until the
  pump slews VG up again, and it is back within 12 mV 1.7 us after VIN (vinsag
  bench, tt; 300 mV and 2.1 us at ss_hot; 2026-12-22). Open: a floor on VG or an
  UP block near the rail would cut it; the datasheet states the behaviour.
- **The load-curve deck stopped on "figure 'err_0_mv' is requested twice".**
  Cause: ngspice's `foreach` reads a word that starts with a digit (`0p1ma`) as a
  number. Fix: one explicit line a plateau.
- **The mismatch histogram failed on a gnuplot "empty y range" warning** when
  every bin held the same count (a test input). Fix: `set yrange [0:*]`.
