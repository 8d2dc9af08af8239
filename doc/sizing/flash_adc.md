# Flash ADC sizing

Each flash ADC has two rsil ladders, one per input polarity, seven comparators, two dummy preamps and one encoder. The follower output (inp or inn) drives tap 3 of its ladder. A PMOS source feeds the top of the ladder and an HBT sink draws the same current from its bottom, so tap j sits (j - 3) x 25 mV below the follower and the follower carries only the difference between the two currents. Comparator k (k = -3 to 3) compares p-tap 3+k with n-tap 3-k, flips at a differential input of 50k mV, and drives thermometer bit k+4 of the encoder.

Each ladder has one more segment at each end (taps t and 7), which feed the dummy preamps. The dummies sit where comparators k = -4 and k = 4 would be, so the end comparators have a neighbour on both sides in the averaging network. Every preamp output is tied to its neighbours' through 155 ohm of rppd, equal to the preamp loads. Near a comparator's threshold its neighbours sit 50 mV away, where their gain is about 0.4 of the peak, so part of each preamp's offset is shared with the preamps around it.

The clock spine is AC-coupled at the ADC's clock input and re-biased near 0.6 vcc, so the latch tails keep their headroom at cold whatever level the clock driver has.

| port | direction | use |
|---|---|---|
| inp, inn | in | follower outputs, tap 3 of each ladder |
| ckp, ckn | in | the comparators' clock, from the ADC clock driver, AC-coupled inside |
| ckep, cken | in | the encoder flip-flops' own clock branch. Not connected inside yet, so the ADC clock driver's spine keeps its load |
| vbg | in | bandgap for the ladder current |
| b0p ... b2n | out | encoder outputs, upper CML level |
| vcc, vss, vbn | supply, bias | 2.5 V, 0 V, tail base bias |

All figures come from the schematic. The thresholds at every corner come from the threshold deck (adc_thresholds in the unit benches), and the tap delay, input capacitance, codes and clocked thresholds from the flash ADC testbench (flash_adc in the unit benches), at the corner named. Both benches drive each input through 50 ohm, bias the block from the bias block and load each encoder output with 20 fF (one demux_cml data pair and 100 um of wire).

## Ladder current

The ladder current must hold 25 mV a tap at every corner, so it is set by vbg over a resistor of the ladder's own material. An error amplifier holds node rf at vbg across Rref, which sets Iref = vbg / Rref = 0.25 mA in Mref. The top sources are PMOS copies of Mref at six times its width, and a second copy (Mb) sets a diode-connected tail unit whose base drives six matched units under each ladder. A tap step is then 6 x vbg x Rseg / Rref.

The kit's resistor corners move the sheet resistance and leave the contact resistance alone, so two rsil resistors of different shapes do not keep their ratio. Every rsil in the ADC is therefore the same 100 ohm unit (w=1u l=13.1u): six in parallel make a segment and 48 in series make Rref.

| device | size | reason |
|---|---|---|
| ladder segment | rsil unit, m=6, 16.7 ohm | 25 mV at 1.5 mA |
| Rref | 48 rsil units in series, 4.8 k | 0.25 mA at vbg = 1.2 V |
| Mref, Mb | sg13_hv_pmos w=40u l=0.5u | W/L of 80 keeps pg near 1.44 V, so the error amplifier's output device keeps 0.76 V of Vce at cold |
| top sources | sg13_hv_pmos w=240u l=0.5u | six times Mref, 1.5 mA. The short channel keeps the drain capacitance on tap 0 small |
| top source resistors | rppd w=4u l=2.2u, 160 ohm | hide the drain capacitance from tap 0 |
| Rd, Rdb | rppd 2.44 k and 3.5 k | bring the Vsd of Mref and Mb near that of the top sources, because the short channel makes the mirror ratio depend on Vsd |
| error amplifier | 4 + 4 npn13G2 units, rppd tail 19 k (20 uA), PMOS mirror w=4u l=2u | 1.8 mV sigma pair, input common mode fixed at vbg |
| Cc | cap_cmim 52u x 52u, 4 pF, pg to vcc | dominant pole of the reference loop, below the mirror pole near 160 MHz |
| bottom sinks | 6 tail units a ladder, own rppd each | matched to the diode-connected unit Qd |
| end segments | one rsil segment above tap 0 and one below tap 6 | taps for the dummy preamps, 25 mV beyond the ends. They take 25 mV from the top source's Vsd and the sinks' Vce |
| dummy preamps | copy of the comparator's preamp, 8 units a side | neighbours of the end comparators in the averaging network |
| averaging resistors | rppd w=4u l=2.1u, 155 ohm, between neighbouring preamp outputs | same unit as the preamp loads, so the ratio holds at every corner |

The reference loop has been checked only by transient runs, in which rf stays within 0.21 mV of vbg at every corner. No loop-gain analysis has been run.

The ADC draws 37.97 mA at typical. The ladders take 3.0 mA and the reference 0.52 mA, so four ADCs use 14.1 mA of ladder current against the 11 mA planned for them.

## Tap delay

Each tap loads the ladder with one preamp input of 66 fF, and the dummy preamps load the end taps as much. Tap 0 then lags tap 3 by 9 R C (6 R C from the comparators and 3 R C from the dummy), about 10 ps. Each comparator input therefore reaches its tap through rsil units that bring every input to the delay of an outer tap: 150 ohm on tap 3, 83 ohm on taps 2 and 4, and 33 ohm on taps 1 and 5, built from the 100 ohm unit in series and parallel. The base current through them is the same on both inputs of a comparator, so it adds no offset.

| figure (typical, flash_adc_ac in the unit benches, schematic) | value |
|---|---|
| delay from pins to centre comparator, 4 GHz | 10.37 ps |
| delay from pins to outer comparator 1 | 11.03 ps |
| tap delay spread over the seven comparators | 2.30 ps |
| input capacitance a pin, 4 GHz | 0.43 pF |
| supply current | 50.0 mA |

The spread is over its 1.5 ps limit. The equalisers were sized by Elmore delay alone and have not been trimmed against this measurement.

## Clock input

| device | size | reason |
|---|---|---|
| coupling capacitors | cap_cmim 36.5u x 36.5u, 2 pF a side | about ten times the spine's 14 latch clock pairs and wire |
| bottom plates | 20 fF a side, on the driver side | |
| re-bias resistors | rppd w=2u l=3.5u, 500 ohm a side | corner near 160 MHz. The clock pairs' base current drops only a few mV across them |
| divider | rppd 1.6 k over 2.6 k, 0.6 mA | spine near 0.6 vcc, which keeps every latch tail above 0.4 V at cold |
| divider decoupling | cap_cmim 26u x 26u, 1 pF to vcc | holds the spine level to vcc at the clock rate |

At DC the coupling capacitors leave both spine lines on the divider, so the operating point has every latch clock balanced. That is the clock crossing, where the tails are lowest. The adc bench starts its clock from rest at that balance, so the coupling capacitors start charged to their running level.

## Thresholds

The thresholds come from the adc bench (benches/adc.py, the `adc` command bench in signoff), schematic. It carries the bias block, the front end with its 150 fF pads behind a 50 ohm driver, one flash ADC on an ADC clock driver fed from an input buffer through the 100 ohm termination (the encoder flip-flops' clock port on a driver of its own), and a demux_cml input on each encoder output. The other three follower outputs are each loaded with 450 fF, which stands for a flash ADC's input, because three more ADCs would triple the bench's cost.

A threshold is taken at the follower's input (the CTLE output, ctlp - ctln), so the follower pair's offset counts. The bench runs two decks:

- A static pass on a cut copy of the cells: the bias block, the front end, the ladders, the dummy preamps and each comparator's preamp with the averaging network, without the latches, the encoder and the clocks. The drive ramps from -1.1 V to +1.1 V and back over 1.5 ns each way (about ±260 mV at the follower input). The mean of the two zero crossings of each averaged preamp output gives the static threshold, and the mean of the two ramps maps the drive onto the follower input. A drive step after the ramp gives the front end's step response at the clocked run's read instants. On the nominal typical run the cut deck's static thresholds agree with those of the whole bench with its clock stopped in track within 0.05 mV, at 13 CPU s against about 80.
- A clocked run on the whole bench at 8 GHz. Each comparator is visited once from below, in five samples about a centre c, its static threshold moved by the clocked minus static offset of the nominal runs (-1.0, 0.8, 0.9, 1.7, 2.5, 2.2 and 2.6 mV for th_1 to th_7): a lead sample at c - 8 mV, then c - 8 mV and c + 8 mV after a low decision (the rising pair), then c + 8 mV and c - 8 mV after a high decision (the falling pair). The lead sample takes up the jump from the previous visit, which the ADC remembers. After a 45 mV jump the next sample's master imbalance sits about 50 mV lower than after none, some 5 mV at the input.

The front end boosts a step to about 1.9 times its dc value at the next read (2.0 at cold), so a plain drive would miss every target by about the last step. The drive is therefore predistorted: each sample's level is solved from the step response so that the follower input meets its target at the read instant. Every read lies within 0.47 mV of its target at typical, 0.84 mV at slow, 0.94 mV at cold and 1.66 mV at fast, where the static map and the step response come from the cut deck. The thresholds use the reads, not the targets.

Each sample's bit is read from the thermometer output in the slave's hold phase, and the follower input is read 10 ps before the sampling edge. In each pair the crossing is interpolated on the master latch's imbalance at the sampling edge. Where both imbalances have the same sign against the bits, the crossing is taken at the sample whose imbalance disagrees with its bit. The threshold is the mean of the rising and falling crossings, and the hysteresis is half their difference. Every sample of a visit must decide as planned after the decision planned before it. Where one does not, the threshold lies outside its window, and the clocked run is repeated with that comparator's window moved by its half width towards the side where the decisions went against the plan. After a third miss the bench exits with an error, so a threshold outside its window is never read as a smaller error.

Nominal devices, schematic, each from `signoff sim signoff/kresta.toml adc --corner X`. Some of these runs started before the last changes to the bench's solver fallbacks and window recentring, which none of them needed. Thresholds are in mV at the follower input.

| | nominal | typical | slow | cold | fast |
|---|---|---|---|---|---|
| th_1 | -150 | -146.57 | -145.55 | -147.43 | -147.43 |
| th_2 | -100 | -100.26 | -98.59 | -100.14 | -101.63 |
| th_3 | -50 | -50.30 | -48.56 | -49.88 | -51.66 |
| th_4 | 0 | 1.50 | 2.64 | 2.05 | 0.61 |
| th_5 | 50 | 53.31 | 53.62 | 54.04 | 52.62 |
| th_6 | 100 | 102.84 | 103.12 | 103.82 | 102.27 |
| th_7 | 150 | 148.09 | 148.26 | 149.52 | 147.66 |
| worst error | | 3.43 | 4.45 | 4.04 | 2.62 |
| largest hysteresis | | 2.43 | 6.22 | 3.71 | 0.48 |
| clocked minus static, range | | -0.59 to 2.03 | -1.18 to 3.91 | -0.88 to 2.94 | -0.79 to 0.98 |
| highest Vce, clocked run (V) | | 1.480 | 1.397 | 1.465 | 1.591 |
| clocked runs | | 1 | 1 | 1 | 1 |
| CPU seconds | | 141 | 141 | 159 | 172 |

The highest Vce is on the bias block's vbn helper (xbias.xqf) at typical, slow and fast, and on a CTLE input unit (xfe.xqcp1) at cold. The static pass's ramp goes 30% beyond the 200 mV full scale and takes another CTLE input unit (xfe.xqcn1) to 1.601 V at typical, 1.618 V at cold and 1.638 V at fast, above the kit's 1.6 V. The bench prints this as a note and keeps it out of vce_max_v, because the clocked run stays within full scale.

The hysteresis here is larger than in the former staircase (1.2 mV at typical), because the pairs step by 16 mV and the ADC remembers the previous sample. The mean of the two crossings cancels the part that is alike on both sides. At typical, three runs with different windows (6 and 8 mV a side about the moved centre, 5 mV a side about the static threshold) gave thresholds within 0.45 mV of each other. The former staircase (seven steps of 3.3 mV each way about the nominal threshold, no predistortion, 3 ps cap) read 0.41 to 1.29 mV lower on the same design at typical (-147.01, -100.96, -50.71, 0.97, 52.10, 101.55 and 146.85 mV, worst error 3.15 mV, 357 CPU s). The difference grows towards th_7, and its cause has not been isolated. Until the memory of L2 is fixed, the threshold of this ADC depends on the samples before it by this much.

With the mismatch library loaded, all 16 fixed-seed samples were run at typical, schematic, as `signoff sim signoff/kresta.toml adc --corner typical --samples 16`. Samples 3 and 7 failed in that run and were run again alone from the same header and cells with the bench as committed. Six of the fifteen samples with a value exceed the specification's 8 mV, so threshold_mismatch is not met.

| sample | th_1 | th_2 | th_3 | th_4 | th_5 | th_6 | th_7 | worst error | largest hysteresis | clocked runs | CPU seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -148.60 | -104.21 | -51.85 | 4.48 | 53.85 | 103.03 | 150.30 | 4.48 | 2.47 | 2 | 280 |
| 2 | -145.00 | -101.50 | -52.70 | 3.56 | 55.76 | 103.24 | 147.40 | 5.76 | 2.37 | 2 | 283 |
| 3 | -146.91 | -102.14 | -51.76 | -0.41 | 50.60 | 97.85 | 144.10 | 5.90 | 2.85 | 2 | 375 |
| 4 | -148.32 | -99.73 | -49.38 | 6.51 | 58.53 | 108.10 | 157.11 | 8.53 | 2.21 | 1 | 148 |
| 5 | -146.58 | -101.96 | -52.05 | 2.95 | 51.76 | 99.92 | 145.66 | 4.34 | 2.41 | 2 | 292 |
| 6 | -149.12 | -103.47 | -53.86 | 0.44 | 53.09 | 105.45 | 151.74 | 5.45 | 2.81 | 2 | 300 |
| 7 | no value | | | | | | | | | | |
| 8 | -153.56 | -105.19 | -48.81 | -0.87 | 53.26 | 103.83 | 150.10 | 5.19 | 2.73 | 2 | 288 |
| 9 | -146.86 | -97.06 | -49.92 | 2.88 | 54.43 | 100.65 | 147.09 | 4.43 | 2.77 | 1 | 149 |
| 10 | -141.34 | -95.97 | -48.54 | -0.48 | 49.97 | 101.48 | 140.61 | 9.39 | 2.83 | 1 | 141 |
| 11 | -144.58 | -102.39 | -48.66 | -0.41 | 52.50 | 105.55 | 152.52 | 5.55 | 2.36 | 2 | 269 |
| 12 | -136.54 | -90.72 | -44.62 | 0.47 | 58.48 | 104.69 | 149.69 | 13.46 | 2.28 | 2 | 270 |
| 13 | -143.85 | -97.95 | -44.15 | 0.70 | 48.64 | 100.16 | 146.24 | 6.15 | 2.58 | 1 | 149 |
| 14 | -151.70 | -102.64 | -51.60 | 1.78 | 59.95 | 106.99 | 154.54 | 9.95 | 2.34 | 2 | 306 |
| 15 | -141.22 | -97.86 | -48.60 | 1.19 | 54.32 | 101.64 | 143.82 | 8.78 | 2.50 | 2 | 326 |
| 16 | -144.52 | -99.17 | -47.13 | 2.59 | 49.59 | 100.97 | 141.27 | 8.73 | 2.88 | 2 | 311 |

Thresholds are in mV. In sample 7 the operating point of the clocked run fails under KLU and the sparse solver alike (gmin and source stepping fail, with the bias block's xbias.xqa1 named), so the bench exits with an error and the sample has no value. In sample 3 the first signoff run missed th_1's falling window three times with the recentring of that time. The bench was changed while this run went on, in how it centres its windows only: a missed window moves by its half width from about sample 7 on, and the static pass takes the nominal sections of the header from about sample 11 on. Where the pairs sit moved the thresholds by up to 0.45 mV at typical. The largest errors fall at both ends and in the middle (th_1 in sample 12, th_7 in sample 4, th_5 in sample 14), so no single part of the ADC stands out. The design has changed since the five samples recorded earlier (bleed resistors on the clock spine), so the figures are not compared sample by sample.

The adc bench has no test of a ±1 mV sample after a ±200 mV sample yet. With the predistorted drive the front end's response no longer rules it out, because each sample's drive is solved so that the follower input meets its target at the read. The cheapest test adds four samples a tested comparator after its visit (-200 mV, t + 1 mV, +200 mV, t - 1 mV, with t its clocked threshold from the same run), reads each decision and the input less its master imbalance, and prints that less the static threshold. Because t is known only at the end of the run, the two small samples are placed on the centre and judged against the measured t, and one whose overdrive comes out below 0.5 mV is reported as not decided. For th_4 alone this adds about 0.5 ns, some 10 CPU s, and for all seven about 60 s. The comparator note puts the comparator's own limit near 2 mV at typical, so such a test is expected to fail until L2 is fixed.

## Bench cost

A run has three parts: the static pass on the cut deck (about 13 CPU s at typical), the clocked run's operating point (about 15 s under KLU with one dynamic gmin and one source stepping) and its transient of 4.95 ns on 1,098 npn13G2. The transient costs about 52 ms a timepoint whatever the circuit does, so the step cap and the number of samples set the cost.

- With a 4 ps cap the nominal typical run (windows of 5 mV a side) took 1,762 timepoints against 2,967 with 2 ps, and every threshold and hysteresis agreed within 0.01 mV and the highest Vce within 0.1 mV.
- KLU's quick operating point stalls the first time step in the bias block (xbias.xqa1) for some mismatch draws and with the fault at slow, and one run at fast stalled under 4 ps. The bench then tries KLU with its default stepping, KLU with a 3 ps cap and the sparse solver, in that order. In sample 3 the static pass ran on the sparse solver. In sample 7 every attempt failed.
- Nominal runs cost 141 to 172 CPU s at the four corners, against 357 s for the staircase at typical. Mismatch samples cost 141 to 375 s, most of them about 280 s, because the latch offsets, which the static pass does not carry, put at least one threshold outside its first window and a second clocked run is needed.

The sign-off budget of about 90 CPU s a run is not reached.

## Headroom

Extremes over the threshold deck's ramp (±200 mV differential), on the earlier ladder without end segments. The end segments take 25 mV more from the sink's Vce and the top source's Vsd.

| quantity | cold | fast | rule |
|---|---|---|---|
| bottom sink Vce, min | 1.087 V | 1.319 V | |
| bottom sink Vce, max | 1.283 V | 1.516 V | at most 1.6 V |
| top source Vsd, min | 0.564 V | 0.559 V | |
| error amplifier tail resistor, min | 0.472 V | 0.469 V | at least 0.4 V |
| error amplifier Vce, output side | 0.762 V | 1.106 V | at most 1.6 V |
| error amplifier Vce, diode side | 0.557 V | 0.877 V | at most 1.6 V |
| Mref Vsd | 0.515 V | 0.741 V | |

The error amplifier's diode-side device falls to 0.33 V of Vce at slow (105 C), where the mirror PMOS needs more Vsg. The loop still holds rf within 0.21 mV of vbg there.

The comparator latch tails on the re-biased spine, from the adc bench at the operating point (the clock crossing) and over the clocked run:

| quantity | cold | typical | fast | rule |
|---|---|---|---|---|
| master latch tail, lowest | 0.436 V | 0.555 V | 0.632 V | at least 0.4 V |
| slave latch tail, lowest | 0.462 V | 0.581 V | 0.655 V | at least 0.4 V |
| highest Vce in the flash ADC | 1.292 V | 1.448 V | 1.532 V | at most 1.6 V |

The table above predates the bleed resistors on the spine. The adc bench runs of this note give a lowest latch tail (tail_op_v, the lowest tail unit of the 14 latches at the operating point) of 0.380 V at cold (xadc.xc4.xqmt1, a master tail unit), 0.486 V at slow, 0.529 V at typical and 0.613 V at fast, so the 0.4 V rule is missed at cold. The cause has not been looked into.

## Planted fault

The patch preamp_side_nx2 in tests/faults (a deliberate test bug) sets every unit of the comparator preamp's inp side to Nx = 2. It was applied to a copy of the project and run as `signoff sim signoff/kresta.toml adc --corner typical`, schematic. The static pass finds every threshold about 20 mV low, the clocked run finds all seven inside their windows (-162.36, -119.31, -69.97, -19.45, 32.71, 82.47 and 129.99 mV), and threshold_error_mv reads 20.01 mV, so threshold_corners fails as it should. That run cost 138 CPU s. With the fault at slow the clocked run's operating point fails under KLU and the sparse solver (xbias.xqa1 named), so that run gives no value, which is no catch. The fault was not run at cold or fast.

## Start-up

The reference loop has no zero-current state, but it is slew-limited, so it was timed after a supply ramp. The start-up deck (adc_startup in the unit benches) ramps the supply from 0 to 2.375 V over 100 ns with every node at zero, at the cold corner (ss, 0 C, wcs), schematic, with the bias block, the front end and one flash ADC with its clock held balanced. Each reference is timed to its last entry into a band 1% around its value at 1.5 us.

| reference | final value | within 1% at |
|---|---|---|
| vbg | 1.207 V | 254 ns |
| rf, ladder current reference | 1.207 V | 389 ns |
| p ladder span, tap 0 to tap 6 | 149.7 mV | 394 ns |
| n ladder span, tap 0 to tap 6 | 149.7 mV | 394 ns |

So the ladders are within 1% about 290 ns after the supply reaches its value. The deck limits the time step to 0.1 ns, because with 2 ns an encoder device stalled the step on the ramp.

## Not done

- threshold_mismatch is not met: six of the fifteen mismatch samples with a value exceed 8 mV (worst 13.46 mV, sample 12), and sample 7 has no value because its operating point fails.
- The tap delay spread is 2.30 ps against 1.5 ps.
- The threshold deck and the flash ADC testbench in the unit benches were not rerun on this design, and their headroom table above is from the earlier ladder without end segments.
- Each comparator shows up to 6.2 mV of hysteresis in the adc bench at slow, with 16 mV steps, and the thresholds depend on the samples before them by up to about 1.3 mV (design review item L2).
- Ladder current is 14.1 mA for four ADCs against 11 mA planned, and the spine dividers add 2.4 mA.
- The reference loop has no ac loop-gain check.
- The encoder flip-flops' clock port is not connected inside yet.
- The adc bench at cold gives 0.389 V on an encoder tail unit (xadc.xenc.xqb1t1).
- The adc bench costs 141 to 172 CPU s a nominal run and about 280 s a mismatch sample, against about 90 s that the sign-off budget allows.
- The adc bench has no test of a ±1 mV sample after a ±200 mV sample yet.
- With the follower input 30% beyond full scale, a CTLE input unit (xfe.xqcn1) passes the kit's 1.6 V at typical, cold and fast.
- The lowest latch tail at cold is 0.380 V, under the 0.4 V rule.
