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
| CML clock (lower level) | one Vbe below the upper level, about vcc - 1.0 V | at least 0.3 V single-ended | every latch clock pair: retimer, divider, demux. The comparators take the flash ADC's AC-coupled spine, re-biased near 0.6 vcc, and the encoder flip-flops their AC-coupled branch, re-biased near 0.64 vcc |
| ADC input | front-end follower output, about vcc - 1.0 V | 400 mVppd full scale | ladder centre taps |

Latches are series-gated: the clock pair sits under the data pair, so clock nets are one Vbe below data nets. Blocks that drive clocks (clock_buffer, retimer) end in emitter followers.

## Sampling and timing

- ADC k samples on clock phase 90k degrees of 8 GHz: ADC 0 on I, ADC 1 on Q, ADC 2 on I with the pair swapped, ADC 3 on Q swapped. Global sample m belongs to ADC m mod 4, and samples are 31.25 ps apart.
- A comparator takes its sample at the rising edge of ckp - ckn. The master latch tracks while the clock is low and holds while it is high, and the slave passes the held value while the clock is high, so the output settles one clock-to-output delay after the rising edge and holds for one 125 ps period.
- Each ADC has two clock drivers on its own I or Q nets. The spine drives the comparators, and a smaller branch drives the encoder's flip-flops (ports ckep and cken of flash_adc), so the spine keeps its load.
- The encoder retimes its three Gray bits with two master-slave flip-flops on the rising edges of the branch, so a code sampled at edge n leaves the encoder after edge n + 2. Its binary code is valid from 308 to 391 ps after the sampling edge at typical (encoder deck), and the lane reads each code two periods behind its sampling edge.
- ADC 0's first 1:2 is clocked by the 4 GHz clock from the divider, retimed by a flip-flop clocked on I's falling edge, taken from ADC 0's encoder branch with the pair swapped, so the capture and the encoder's flip-flops follow the same clock.

## Comparator thresholds

Each ADC has two rsil ladders, one per polarity, with taps 0 to 6 and the follower output on tap 3. One more tap beyond each end feeds a dummy preamp. Tap j sits at the follower voltage minus (j - 3) x 25 mV. Comparator k, for k from -3 to 3, takes p-tap 3+k and n-tap 3-k, so it flips when the differential input is +50k mV. Thermometer bit t(k+4) is high when the input is above that threshold, and the code c is the count of high bits. The back end uses x = 2c - 7 in units of 25 mV.

## Netlist rules

- One leaf block a file, `.subckt NAME` equal to the file's name. Internal nets have plain names. The flash ADC, which is not a leaf, also holds its dummy preamp.
- Matched pairs are separate unit instances (XQ1a, XQ1b, ...), never Nx or m on one instance. No instance sets mm_ok.
- Resistors and capacitors are the kit's (rppd, rsil, rhigh, cap_cmim). Estimated wire loads are plain capacitors named Cw..., each with its length estimate beside it (see Wire loads).
- MOS devices carry as, ad, ps and pd.
- Each device has the reason for its size in a short comment beside it.

## Wire loads

Until a block is drawn, its wires are estimated as plain capacitors to vss named Cw..., each with its length beside it. Every estimate is a layer's density times the length. The densities come from the PDK's Magic extraction rules (`libs.tech/magic/ihp-sg13g2-extract.tech`, style ngspice, nominal variant), which give area and fringe capacitance to substrate and the sidewall term to a neighbour. A wire is counted with its area, the fringe of both edges and the sidewall to its pair partner at the stated spacing, which gives 0.1515 fF/um on Metal3 and 0.1553 fF/um on TopMetal1, rounded in the table.

| layer | width, spacing | area (aF/um²) | fringe (aF/um an edge) | sidewall (aF/um) | density (fF/um) | routes on it |
|---|---|---|---|---|---|---|
| Metal3 | 0.5 um, 0.5 um | 11.994 | 31.352 | 37.679 / (s - 0.045) = 82.8 | 0.15 | every data, tap and bias net, and local wiring inside blocks |
| TopMetal1 | 2 um, 2 um | 5.649 | 37.383 | 162.172 / (s + 0.343) = 69.2 | 0.16 | clock routes between blocks, the flash ADC's spine and the encoder's clock spine |
| Metal5 (MIM bottom plate) | plate | 7.136 | 27.527 | | | bottom plate of a cap_cmim, added to the Cw of the net it sits on |

The kit's cap_cmim model carries no bottom plate, so a coupling capacitor's plate is added to the wire estimate on its net: 13.5 fF for the flash ADC's 36.5 um plates, 4.3 fF for the encoder's 18 um, 2.9 fF for the clock buffer's 14 um and 1.8 fF for the 10 um plates of the retimer and divider.

Every net carries exactly one Cw, placed in the lowest level that holds every end of the net. A leaf block loads only nets that stay inside it. A net that leaves a block is loaded in `flash_adc` or `rx_lane` with its whole length, the part inside the blocks at its ends included, and a leaf's own testbench puts the same load on its ports. The pad is the testbench's, so the front end keeps the route from the pad on its inputs. Nets that abut (series resistor units) and static nets (the held clocks of the replica demultiplexers) carry none.

The lengths come from this floor plan:

- Each flash ADC is a column of nine preamp slots (seven comparators and two dummy preamps) at a 40 um pitch. Both ladders run along the column, about 360 um long, and every tap and equaliser output reaches its preamp through about 20 um.
- The averaging route of a preamp output spans one pitch (40 um), and inside a comparator the preamp output runs 40 um to the master.
- The clock spine runs 300 um along the seven comparators. The ADC's two clock drivers sit at its edge, 50 um from the spine's coupling capacitors, and the encoder sits 80 um from the comparators.
- The four ADC columns stand side by side at a pitch of 150 um, ADCs 0 and 2 on one side of the front end and ADCs 1 and 3 on the other, so each bench clock buffer reaches its two ADC drivers, their encoder branches and its divider through about 200 um. Each encoder branch also runs 200 um, to the encoder and to the ADC's retimer.
- The follower routes to the ladders' centre taps are matched to the outer ADCs' length, about 240 um, so every ADC sees the same load.
- A first 1:2 sits 150 um from its encoder, and the second 1:2 another 50 um on. The divider is 150 um from the retimer, which reaches its three demultiplexers through 200 um.
- vbn runs about 3 mm to every tail in the lane, and vbg 600 um to the four ladder references.

## Clock chain below 4 GHz

Only ADC 0's retimed 4 GHz clock is built so far. The rest of the chain must keep these rules, so that the fixed permutation table holds after every power-up:

- The 4 GHz clock is divided once to 2 GHz and once to 1 GHz. Those clocks are retimed from ADC to ADC (I to Q to Ib to Qb) like the 4 GHz clock, never divided again per ADC, because dividers without a common start state can group one ADC's samples 4 or 8 UI away from another's.
- One shared divider takes 1 GHz down to 500, 250 and 125 MHz, and one cml2cmos converter hands the 125 MHz clock to the logic.
- The logic's clock and its capturing edge are stated with the demux_cmos output timing, and the deserialiser bench's measured output delays become the flow's input constraints.
- The deserialiser bench checks sample order across all four ADCs from different divider start states.
