# Design failures

Each failure met while building the lane, with its cause and the fix taken.

## Channel

- **DC path to ground.** The first fit of ch14 put the DC loss in a flat bridged-T attenuator, whose 843 ohm shunt arm gave each line about 900 ohm to ground and would have pulled the receiver's common mode by about 40 mV. The line's DC resistance is now a plain series resistor and the sections are fitted around it.
- **Delay bound hit.** The fit's delay correction was bounded at ±50 ps and hit the bound, because the lowpass sections add about 50 ps of group delay, so the loss error at 8 GHz reached 0.35 dB. The bound is now ±400 ps with ten sections (0.08 dB).
- **Extreme section values.** The fit drove zeros to 1000 times their poles and gave 10 to 20 kohm and sub-ohm resistors. A section whose zero lies more than 100 times above its pole is written as a plain LC lowpass.

## Back end

- **Subset biased the late coefficients.** Taking the first K transitions of a quarter means that the first late candidate after a run without transitions always has d[n-1] = d[n], which pulled the late coefficient to about -6 mV on the ideal triangle. The subset is now chosen by bit position (n a multiple of the stride), independent of the data.
- **Bits at the word end needed the next word.** With bits centred at PHI + 1/2 + n for n = 0..127, bit 127 needs samples 256 and 257. Bits are numbered n = -1..126 (and -2 when a slip adds a bit), and the back end keeps the previous word's last three samples.

## Clocks

- **Re-bias reference over 1.6 V.** The first clock-input re-bias reference was a tail unit under a resistor from vcc, which sat at 1.80 V Vce at typical. It is now an rppd divider, and the highest Vce in the clock blocks is 1.43 to 1.48 V.
- **Clock swing under 0.3 V.** The first clock_buffer swing was 0.294 V at typical and 0.275 V at fast. The load resistance was raised by 11%, which gives 0.344 to 0.348 V.
- **I/Q skew from the divider load.** The divider loads only the I input buffer, which made I 1.37 ps slower than Q. A dummy divider on Q brings the skew to 0.11 ps, and the lane carries it.
- **Lower-level clock too low for a tail at cold.** A clock pair fed directly from the lower CML level (1.30 V at cold) leaves its tail about 0.31 V. The clock blocks couple their clock input through a MIM capacitor and re-bias it inside.

## Lane bench

- **Offset on the coupling capacitors at start.** The transient started from an operating point with the clock held at full differential, so the AC-coupled clock inputs began with an offset that takes about 3 ns to decay. The bench clocks now cross zero at t = 0, and the data start is placed to give the wanted sampling phase.
- **Behavioural comparator undecided at idle.** With the line idle at exactly 0 V differential, the behavioural middle comparator sat inside its digital bridge's undecided band and gave an unknown code. The stand-in carries a 1 mV offset, as a real comparator would, and its band is 1 nV wide.
