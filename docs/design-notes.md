# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Simulation

- **The closed loop settled 14 mV low at tt with trapezoidal integration.**
  Cause: trapezoidal integration rings on every logic edge of the VDTC (visible
  on UP and DNB as a 2.5 GHz oscillation after each edge), and the ringing drives
  the charge-pump switches, so false charge reaches VG every cycle. Fix:
  `method=gear` for every simulation (`[spice]` in signoff/revdtc.toml); the same
  deck then settles 2.3 mV from VREF.

## Preprocessing stage

- **The first cut drew 7.8 uA at VREF 1.2 V, tt.** Cause: the diode load
  (W 5 / L 8) was too strong for the follower. Fix: diode W 3 / L 8, 4.9 uA.
- **At VREF 1.0 V, ss_cold, the stage current falls to 0.23 uA and its output
  resistance rises to about 150 kohm.** Cause: 1.0 V is below the follower
  threshold with body effect plus the diode threshold at -40 C, so both devices
  sit in weak inversion whatever the sizing. The output pole then falls to about
  0.55 MHz, near the loop's crossover. Open: the function row at VREF 1.0 V,
  ss_cold shows whether the loop tolerates it.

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
- **Up/down current mismatch is 28 % sigma (5 samples, tt).** Cause: the bias
  legs hold a single unit of the charge-pump source device (0.3 um2), 1/20 of
  the pump's area, so their threshold mismatch dominates. Open.
