# Block interfaces

These are the levels and conventions that every block in `spice/` is designed against, so that blocks can be swapped in one at a time without retuning their neighbours.

## Supplies and bias

| net | value | notes |
|---|---|---|
| vcc | 2.5 V (param `vdd`), 2.375 to 2.625 V | every HBT block; each block instance gets its own vcc source in the decks |
| vdd_lo | 1.2 V (param `vdd_lo`) | CMOS only |
| vss | 0 V | substrate pin `bn` of every npn13G2 and resistor goes to vss |
| vbn | about 0.93 V at typical | base bias of every HBT tail; from `bias` |
| vbg | about 1.2 V | bandgap output, ladder current reference; from `bias` |

A tail unit is one npn13G2 (Nx=1) with its own rppd emitter resistor, w=1u l=1.5u (455 ohm at typical). With its base on vbn it sinks 0.25 mA at typical. The bias block sets this current from vbg over an rppd resistor, so tail currents follow rppd (229 uA at cold, 280 uA at fast) and CML swings (tail current times rppd load) hold their value over the resistor corners. A tail of N units is N such instances, or one instance with m=N where matching does not matter.

## Signal levels

| class | common mode | swing | used by |
|---|---|---|---|
| CML data (upper level) | vcc - 0.15 V | 0.3 V single-ended, high level at vcc | comparator outputs, encoder in and out, demux data in and out, divider output |
| CML clock (lower level) | one Vbe below the upper level, about vcc - 1.0 V | at least 0.3 V single-ended | every latch clock pair: retimer, divider, demux. The comparators take the flash ADC's AC-coupled spine, re-biased near 0.6 vcc |
| ADC input | front-end follower output, about vcc - 1.0 V | 400 mVppd full scale | ladder centre taps |

Latches are series-gated: the clock pair sits under the data pair, so clock nets are one Vbe below data nets. Blocks that drive clocks (clock_buffer, retimer) end in emitter followers.

## Sampling and timing

- ADC k samples on clock phase 90k degrees of 8 GHz: ADC 0 on I, ADC 1 on Q, ADC 2 on I with the pair swapped, ADC 3 on Q swapped. Global sample m belongs to ADC m mod 4, and samples are 31.25 ps apart.
- A comparator takes its sample at the rising edge of ckp - ckn. The master latch tracks while the clock is low and holds while it is high, and the slave passes the held value while the clock is high, so the output settles one clock-to-output delay after the rising edge and holds for one 125 ps period.
- The encoder is combinational, so a code is valid from the comparators' update plus the encoder delay until the next update plus the same delay. Mid-code lies half a period after that.
- ADC 0's first 1:2 is clocked by the 4 GHz clock from the divider, retimed by a flip-flop clocked on the falling edge of ADC 0's clock, which is the edge opposite to its comparators' update.

## Comparator thresholds

Each ADC has two rsil ladders, one per polarity, with taps 0 to 6 and the follower output on tap 3. One more tap beyond each end feeds a dummy preamp. Tap j sits at the follower voltage minus (j - 3) x 25 mV. Comparator k, for k from -3 to 3, takes p-tap 3+k and n-tap 3-k, so it flips when the differential input is +50k mV. Thermometer bit t(k+4) is high when the input is above that threshold, and the code c is the count of high bits. The back end uses x = 2c - 7 in units of 25 mV.

## Netlist rules

- One leaf block a file, `.subckt NAME` equal to the file's name. Internal nets have plain names. The flash ADC, which is not a leaf, also holds its dummy preamp.
- Matched pairs are separate unit instances (XQ1a, XQ1b, ...), never Nx or m on one instance. No instance sets mm_ok.
- Resistors and capacitors are the kit's (rppd, rsil, rhigh, cap_cmim). Estimated wire loads are plain capacitors named Cw..., each with its length estimate beside it.
- MOS devices carry as, ad, ps and pd.
- Each device has the reason for its size in a short comment beside it.

## Clock chain below 4 GHz

Only ADC 0's retimed 4 GHz clock is built so far. The rest of the chain must keep these rules, so that the fixed permutation table holds after every power-up:

- The 4 GHz clock is divided once to 2 GHz and once to 1 GHz. Those clocks are retimed from ADC to ADC (I to Q to Ib to Qb) like the 4 GHz clock, never divided again per ADC, because dividers without a common start state can group one ADC's samples 4 or 8 UI away from another's.
- One shared divider takes 1 GHz down to 500, 250 and 125 MHz, and one cml2cmos converter hands the 125 MHz clock to the logic.
- The logic's clock and its capturing edge are stated with the demux_cmos output timing, and the deserialiser bench's measured output delays become the flow's input constraints.
- The deserialiser bench checks sample order across all four ADCs from different divider start states.
