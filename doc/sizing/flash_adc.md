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

All figures come from the schematic. The thresholds at every corner come from the threshold deck (adc_thresholds in the unit benches), and the tap delay, input capacitance, codes and clocked thresholds from the flash ADC testbench (flash_adc in the unit benches), at the corner named. Both benches drive each input through 50 ohm, bias the block from the bias block, load each encoder output with 20 fF (one demux_cml data pair and 100 um of wire) and put the lane's spine-feed and encoder-branch routes (21.5 and 32 fF) on their one clock.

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

Each tap loads the ladder with one preamp input of 66 fF and 3 fF of wire, and the dummy preamps load the end taps as much. Tap 0 then lags tap 3 by 9 R C (6 R C from the comparators and 3 R C from the dummy), about 10 ps. Each comparator input therefore reaches its tap through rsil units that bring every input to the delay of an outer tap: 150 ohm on tap 3, 83 ohm on taps 2 and 4, and 33 ohm on taps 1 and 5, built from the 100 ohm unit in series and parallel. The base current through them is the same on both inputs of a comparator, so it adds no offset.

| figure (typical, flash_adc_ac in the unit benches, schematic) | value |
|---|---|
| delay from pins to centre comparator, 4 GHz | 10.78 ps |
| delay from pins to outer comparator 1 | 11.56 ps |
| tap delay spread over the seven comparators | 2.37 ps |
| input capacitance a pin, 4 GHz | 0.44 pF |
| supply current, bias block included | 66.6 mA |

The spread is over its 1.5 ps limit. The equalisers were sized by Elmore delay alone and have not been trimmed against this measurement.

## Clock input

| device | size | reason |
|---|---|---|
| coupling capacitors | cap_cmim 36.5u x 36.5u, 2 pF a side | about ten times the spine's 14 latch clock pairs and wire |
| bottom plates | 13.5 fF a side, on the driver side | Metal5 area and edge capacitance, loaded with the driver's route where the ADC is placed |
| re-bias resistors | rppd w=2u l=3.5u, 500 ohm a side | corner near 160 MHz. The clock pairs' base current drops only a few mV across them |
| divider | rppd 1.6 k over 2.6 k, 0.6 mA | spine near 0.6 vcc, which keeps every latch tail above 0.4 V at cold |
| divider decoupling | cap_cmim 26u x 26u, 1 pF to vcc | holds the spine level to vcc at the clock rate |

At DC the coupling capacitors leave both spine lines on the divider, so the operating point has every latch clock balanced. That is the clock crossing, where the tails are lowest. The adc bench starts its clock from rest at that balance, so the coupling capacitors start charged to their running level.

## Thresholds

The thresholds come from the adc bench (benches/adc.py, the `adc` command bench in signoff), schematic. It carries the bias block, the front end with its 150 fF pads behind a 50 ohm driver, one flash ADC on an ADC clock driver fed from an input buffer through the 100 ohm termination (the encoder flip-flops' clock port on a driver of its own), and a demux_cml input on each encoder output. The other three follower outputs are each loaded with 450 fF, which stands for a flash ADC's input, because three more ADCs would triple the bench's cost.

A threshold is taken at the follower's input (the CTLE output, ctlp - ctln), so the follower pair's offset counts. A first deck maps the drive onto the follower input from five dc points of the front end alone. The clocked run then gives each comparator a rising and a falling staircase of seven steps of 3.3 mV from 10 mV below to 10 mV above its nominal threshold, one sample a step at 8 GHz. Each sample's bit is read from the thermometer output in the slave's hold phase, and the follower input is read 10 ps before the sampling edge. Between the last sample below and the first above, the crossing is interpolated on the master latch's imbalance at the sampling edge, or taken midway where that imbalance disagrees with the bits. The threshold is the mean of the rising and falling crossings, and the hysteresis is half their difference.

| threshold (mV) | nominal | typical | slow | cold | fast |
|---|---|---|---|---|---|
| th_1 | -150 | -147.00 | -145.97 | -148.58 | -147.43 |
| th_2 | -100 | -100.96 | -101.68 | -103.34 | -101.21 |
| th_3 | -50 | -50.71 | -51.81 | -51.88 | -50.80 |
| th_4 | 0 | 0.97 | 0.73 | 0.82 | 1.17 |
| th_5 | 50 | 52.10 | 52.46 | 52.10 | 52.51 |
| th_6 | 100 | 101.54 | 100.69 | 101.79 | 101.94 |
| th_7 | 150 | 146.84 | 144.51 | 147.09 | 148.30 |
| worst error | | 3.16 | 5.50 | 3.34 | 2.57 |
| largest hysteresis | | 1.20 | 2.27 | 2.42 | 1.37 |
| highest Vce (V) | | 1.515 | 1.413 | 1.518 | 1.591 |
| CPU seconds | | 293 | 285 | 332 | 340 |

These runs have followers of 16 units a side and a 3 ps step cap. At slow th_7 sits 5.5 mV inside its nominal value, so the span is about 3% short there. The earlier threshold deck, without averaging, put th_7 at 150.51 mV at slow, so the averaging network together with the preamp's lower gain at 105 C is the likely cause. It has not been isolated.

The highest Vce at fast is on the bias block's vbn helper (xbias.xqf), 9 mV from the kit's 1.6 V. At the other corners it is on a CTLE input unit (xfe.xqcp1).

With the mismatch library loaded, the first five of the 16 fixed-seed samples were run at typical (16-unit followers, 3 ps cap, schematic). Two of them exceed the specification's 8 mV.

| sample | th_1 | th_2 | th_3 | th_4 | th_5 | th_6 | th_7 | worst error | CPU seconds |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -146.82 | -101.42 | -49.51 | 3.93 | 53.07 | 106.19 | 147.39 | 6.19 | 322 |
| 2 | -145.27 | -103.91 | -48.90 | 0.17 | 54.32 | 102.48 | 150.37 | 4.73 | 362 |
| 3 | -148.94 | -104.05 | -54.33 | -4.87 | 46.28 | 95.00 | 141.45 | 8.55 | 324 |
| 4 | -147.77 | -105.23 | -52.64 | -0.30 | 55.25 | 106.50 | 152.95 | 6.50 | 324 |
| 5 | -145.70 | -101.24 | -52.41 | -1.31 | 50.97 | 97.54 | 139.28 | 10.72 | 332 |

Thresholds are in mV. In sample 3 all seven thresholds move down together, and in sample 5 the top of the span is 10.7 mV short. Samples 6 to 16 were not run.

The hysteresis is the master's memory of the slave's previous state. When the slave turns on at the sampling edge, its track pair kicks the master towards the decision it holds, and a master that has just tracked a small input can be turned round. In the staircase this shows as a master imbalance of +1.6 mV at the sampling edge followed by a low decision.

The adc bench has no test of a ±1 mV sample after a ±200 mV sample. Through the front end, a full-scale sample overshoots to about ±330 mV at the follower input and leaves about 130 mV of its response at the next sampling edge, so the next sample is far from ±1 mV at the ADC. The comparator's own deck gives that test (see the comparator note), and a pre-distorted drive would be needed to repeat it here.

## Bench cost

Nearly all of a sample's cost is the clocked transient of 13.9 ns on 930 npn13G2, whose operating point under KLU falls back to gmin stepping. With a 3 ps step cap the typical run takes 5,991 timepoints against 8,215 with 2 ps, every threshold and hysteresis agrees within 0.01 mV, and the highest Vce is the same. A coarser staircase was tried by reading the saved 2 ps runs with steps left out. Four steps of 6.7 mV moved single thresholds by up to 2.2 mV (th_2 at cold), so the staircase keeps its seven steps. A sample now costs 5 to 6 CPU minutes. Two runs of the nominal typical took 293 and 319 CPU seconds and the mismatch samples 322 to 362 s, against 431 s with 32-unit followers and a 2 ps cap. The architecture's one minute a sample has not been reached.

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

## Planted fault

The patch preamp_side_nx2 in tests/faults (a deliberate test bug) sets every unit of the comparator preamp's inp side to Nx = 2. At typical, schematic, the adc bench then finds all seven thresholds more than 10 mV below nominal, outside their staircases, and prints 12.5 mV as a lower bound, so threshold_corners fails as it should. Only the typical corner was run with the fault, and that run had followers of 32 units a side.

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

- Only 5 of the 16 mismatch samples of the adc bench were run, and samples 3 and 5 exceed 8 mV (8.55 and 10.72 mV).
- The tap delay spread is 2.30 ps against 1.5 ps.
- The threshold deck and the flash ADC testbench in the unit benches were not rerun on this design, and their headroom table above is from the earlier ladder without end segments.
- Each comparator shows up to 2.5 mV of hysteresis in the adc bench.
- Ladder current is 14.1 mA for four ADCs against 11 mA planned, and the spine dividers add 2.4 mA.
- The reference loop has no ac loop-gain check.
- The encoder flip-flops' clock port is not connected inside yet.
- The adc bench at cold gives 0.389 V on an encoder tail unit (xadc.xenc.xqb1t1).
