Design failures
===============

Each entry is a case that failed while the lane was being closed, with its cause and the fix that is
now in the design. All runs are schematic runs unless an entry says otherwise.

Channel
-------

- **Skin-effect fit ripple.** One R-L branch a decade left 9 % ripple in the fitted series impedance.
  The branches were too far apart for a square-root law. Four branches placed by a search bring it to
  2.2 % from DC to 50 GHz.
- **Too few sections.** With 1 mm sections the 25 mm ladder was 0.5 dB and 7 degrees off the
  continuous line at 10 GHz and 3.4 dB off at 20 GHz. The error falls with the square of the section
  length, so the 25 mm trace now has 36 sections of 0.694 mm and the 8 mm trace 12 of 0.667 mm.
- **Impedance against loss.** A 50 ohm line with 200 fF pads at both ends cannot meet both loss
  targets at 2 GHz. We solved for both targets, which puts the lossless impedance at 40.3 ohm
  (59 ohm at 2 GHz and 49 ohm at 10 GHz once the conductor loss is in).

CTLE and termination
--------------------

- **Tails in triode.** The first cut (regular-threshold pair, 0.88 mA a side, 500 ohm loads) left its
  tails at 0.12 to 0.14 V at ss, in triode, and the output was -353/+239 mV for +-200 mV in. vtt at ss
  less the input Vgs is below a tail's saturation voltage. The pair is now low-threshold, 120 um wide,
  at 0.63 mA a side with wider tails and 730 ohm loads.
- **Mirror at half current.** A 5 um master against 6.25 um tail fingers, at L = 0.15 to 0.2 and low
  drain voltage, gave 0.48 mA in place of 0.95 mA. The kit's models are binned by finger width and
  short devices show strong DIBL. Master and tails now share a 5 um finger and L = 0.3.
- **Output common mode out of range.** With a fixed 20 uA reference it ran from 1.19 to 1.52 V,
  above the comparator's range at ff. A poly replica resistor from vdd into the mirror master now
  holds it at 1.24 to 1.44 V.
- **Unequal boost steps.** Binary capacitances (C and 2C) gave 0, 3.0, 5.0 and 6.2 dB because
  peaking saturates with capacitance. The boost is now three thermometer steps decoded by the switch
  arrangement (parallel switches for OR, a series pair for AND).
- **Boost switching kicked the output.** Plates held at their own source levels moved the output from
  0.252 to 0.424 V at tt when all switches closed, because the two plates sat at different voltages.
  They are now held at the midpoint of the two sources. Switch channel charge with 100 ps gate edges
  still kicked 41 to 64 mV, so the switch gates are fed through 150 kohm, which slows them to 6 to
  8 ns. The kick is now below 5 mV at every corner.
- **Bandwidth sweep too short.** At ff with code 3 the -3 dB point is at 20.04 GHz, beyond a 20 GHz
  sweep. The deck now sweeps to 100 GHz.
- **Time step too small.** A transient at ss with code 1 stopped at 23 ns on the vtt source branch.
  A 5 ps maximum step lets it complete with the same results, so the lane sets one.
