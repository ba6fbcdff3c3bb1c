# revdtc datasheet

## The design

revdtc is an output-capacitor-free low-dropout regulator IP for SKY130 (sky130A, 1.8 V
devices). It supplies a 1.0-1.3 V logic domain (1.2 V typical) from a 1.62-1.98 V rail, 0.1 to
20 mA into the domain's 200 pF, within 10 mV of VREF untrimmed. Its error amplifier is a
voltage-difference-to-time converter (VDTC) clocked at a fixed 10 MHz. A preprocessing stage
of two nfet followers into diode loads shifts VREF and VOUT to VINP and VINN; in each clock
cycle the VDTC discharges two timing nodes with currents set by a pfet pair on VINP and VINN,
and the node that crosses its detector first starts an UP or a DNB pulse, which the other's
crossing ends, so the pulse width is proportional to VOUT - VREF. A charge pump turns each pulse
into charge on the gate VG of a 1200 um pfet pass device, and a coupling capacitor Cc of 8.1 pF
from VOUT to VG feeds output steps straight back to the gate. The loop integrates in the pump, so
the output error is set by offsets, not by loop gain.

```
 IBIAS 1 uA --[bias]--NB NC PB PC--------------+
                 |                             |
                 PT (own leg)                  v
 VREF --+        v                          [cp]--VG--[pass]--+--> VOUT --> load
        [pre]--VINP, VINN-->[vdtc]--UP, DNB-->                 ^   Cc    |
 VOUT --+                     ^                                 +---||----+
                             CLK 10 MHz
```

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

## Figures

RESULTS

## Changes from the published 65 nm design

The technique follows "A 270-mA Self-Calibrating-Clocked Output-Capacitor-Free LDO With
0.15-1.15V Output Range and 0.183-fs FoM" (Sections II, III-A and IV). revdtc differs from it
as follows, each for the reason given.

- **Supply and thresholds.** 1.62-1.98 V in and 1.0-1.3 V out, where the published design runs
  0.5-1.2 V in and 0.15-1.15 V out. The outputs sit high in the rail, so the rail-to-rail
  complementary preprocessing stage is not needed: two nfet_01v8_lvt followers into
  diode-connected nfet_01v8_lvt loads shift VREF and VOUT to about 0.55-0.75 V with a gain of
  about 0.6, and every device is a 1.8 V one of the kit, its detector inverters skewed to the
  pfet_01v8 threshold.
- **The folded VDTC input.** At VREF 1.0 V and the slow cold corner, an nfet input pair under
  the followers' outputs has no headroom for its tail. The VDTC's input pair is a
  pfet_01v8_lvt pair with its tail from VIN, folded onto nfet mirrors that discharge the timing
  nodes.
- **Overlap pulses in place of a dead zone.** The published VDTC gives no pulse for an input
  below its transition delay, which removes limit cycles but leaves a dead zone that adds to
  the error. In revdtc both UP and DNB run a fixed overlap of about 1 ns past the second
  crossing, as a phase detector's reset delay, so any difference gives a pulse-width
  difference; the up/down current match of the pump keeps the overlap's cost within 0.5 mV.
- **A self-timed reset.** The published VDTC resets its timing nodes for a window set by a
  delay inside its clock generator. revdtc resets them at each CLK rise until both detectors
  read the nodes high again, and then evaluates until CLK falls; a delay on the inverted clock
  holds the reset for at least about 1.5 ns, so that a starved tail cannot cut it to a runt.
- **The pass device sized for 20 mA** (the published design carries 270 mA): 240 fingers of
  5/0.15 um, 20 mA at VG 0.62 V at the slow hot corner, wide enough that VSG moves about 200 mV
  from 1 to 10 mA.
- **Cc and the charge-pump current rescaled** to the smaller gate capacitance and the fixed
  10 MHz clock: Cc 8.1 pF (ten 20 x 20 um MIM units, a coupling of 0.84 over 1.3 pF of gate),
  I_CP about 10 uA each way, for a crossover near 400 kHz (UGBW = K_PRE K_VDTC I_CP fs / Cc).
- **No self-calibrating clock generator and no undershoot compensator.** The clock is a fixed
  10 MHz input, so the loop gain does not rise in steady state and fall in a transient as it
  does there; the undershoot is held by Cc and the pass device's width alone.

## Operation outside the conditions

What the project's own benches show outside the conditions. They run with `signoff sim` (on the
extracted core, the other cells as schematics) and gate nothing. Each was run once, on
2026-12-22, by the command given, then on a copy of signoff/revdtc.toml that held the same
bench entries before they were added to it.

| bench | condition | what it shows | run |
|---|---|---|---|
| clockstop | CLK held low for 5.05 us (50 cycles) while locked, then restarted on its grid | VOUT drifts 0.23 mV (0.1 mA) and 0.21 mV (1 mA) at tt, 1.6 and 3.2 mV at ff_hot, with the gate charge held; after the restart the worst error is 1.0-1.1 mV at tt and 3.5-4.1 mV at ff_hot, and VOUT never leaves 12 mV | `signoff sim signoff/revdtc.toml clockstop --corner tt --at iload0_ma=0.1,1` (and `--corner ff_hot`) |
| vinsag | at 10 mA, VIN falls in 1 us to 1.2 V (into dropout), stays 3 us, returns in 1 us | VOUT falls to 0.858 V (342 mV below VREF) at tt; the loop drives VG to VSS meanwhile, so VOUT overshoots by 434 mV (1.634 V) as VIN returns, and is back within 12 mV 1.7 us after VIN; at ss_hot (1.62 V) 243 mV down, 300 mV up, 2.1 us | `signoff sim signoff/revdtc.toml vinsag --corner tt` (and `--corner ss_hot`) |
| vrefrange | VREF 0.9 and 1.4 V, 1 mA, started near lock | the loop locks at both: \|VOUT - VREF\| 0.76 mV (0.9 V) and 0.001 mV (1.4 V) at tt, 0.53 and 0.37 mV at ss_cold; nothing below 0.9 V or above 1.4 V was run | `signoff sim signoff/revdtc.toml vrefrange --corner tt --at vref=0.9,1.4` (and `--corner ss_cold`) |

A domain that can see its supply sag into dropout should expect the overshoot on the return;
a floor on VG, or UP pulses blocked near VSS, would cut it and is not built.
