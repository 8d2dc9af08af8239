# Flash ADC sizing

Each flash ADC has two rsil ladders, one per input polarity, seven comparators and one encoder. The follower output (inp or inn) drives tap 3 of its ladder. A PMOS source feeds tap 0 and an HBT sink draws the same current from tap 6, so tap j sits (j - 3) x 25 mV below the follower and the follower carries only the difference between the two currents. Comparator k (k = -3 to 3) compares p-tap 3+k with n-tap 3-k, flips at a differential input of 50k mV, and drives thermometer bit k+4 of the encoder.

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

The reference loop has been checked only by transient runs, in which rf stays within 0.08 mV of vbg at every corner and crossing (Headroom). No loop-gain analysis has been run.

The ADC draws 37.97 mA at typical. The ladders take 3.0 mA and the reference 0.52 mA, so four ADCs use 14.1 mA of ladder current against the 11 mA planned for them.

## Tap delay

Each tap loads the ladder with one comparator input of 66 fF, so the outer taps (three segments out) would lag the centre tap by 6 R C, about 7 ps. Each comparator input therefore reaches its tap through rsil units that bring every input to the delay of an outer tap: 100 ohm on tap 3, 50 ohm on taps 2 and 4, and 16.7 ohm on taps 1 and 5. The base current through them is the same on both inputs of a comparator, so it adds no offset.

| figure (typical) | value |
|---|---|
| delay from pins to centre comparator, 4 GHz | 6.54 ps |
| delay from pins to outer comparators | 7.91 ps |
| tap delay spread | 1.37 ps |
| input capacitance a pin, 4 GHz | 0.37 pF |

The spread is close to its 1.5 ps limit. Most of what is left comes from the top source's drain capacitance on tap 0.

## Clock input

The seven comparators take their clock from a spine (sckp, sckn) that is AC-coupled at the ADC's clock pins and re-biased from its own divider (ckref). The ADC clock drivers sit near vcc - 1.07 V at cold, and with the spine taken straight from them every comparator latch tail was left 0.340 V at the clock crossing. On the re-biased spine the crossing sits at 1.441 V at cold (vcc - 0.934 V).

| device | size | reason |
|---|---|---|
| coupling capacitors | cap_cmim 36.5u x 36.5u, 2 pF a side | the spine (14 clock pairs and its wire) sees 95% of the driver's swing (0.618 V of 0.653 V differential in the lane at cold) |
| bottom plate | 20 fF on each clock pin | the kit's cap_cmim model carries none |
| re-bias resistors | rppd w=2u l=3.5u, 500 ohm a side | corner near 160 MHz, and the clock pairs' base current drops only 6 mV across them at cold |
| divider | rppd 1.6 k over 2.6 k, about 0.55 mA | ckref near 0.6 vcc (1.448 V at cold) |
| divider decoupling | cap_cmim 26u x 26u, 1 pF to vcc | holds ckref to vcc at the clock rate |
| spine wire | 20 fF a line | 300 um along seven comparators. It moved here from the driver outputs in rx_lane, so the net is loaded once |

At DC the coupling leaves both spine lines on ckref, so the operating point has every comparator clock pair balanced. That is the clock crossing, where the tails are lowest. The threshold deck holds each master in track with static clock levels, so it forces those levels on sckp and sckn through 50 ohm as well as on the clock pins. This holds for the lane's four-ADC deck and for the one-ADC deck of the model bench. The lane takes ADC 0's clock delay and the track levels at the spine.

## Thresholds

The threshold deck holds the clock in track and ramps the differential input from -200 to 200 mV and back over 160 ns, reading each preamp's output zero crossing against the input at the pins. The mean of the rising and falling crossings cancels the preamp's lag and the thermal memory of its input pair (about 1.1 to 1.9 mV each way). A true dc sweep was tried first and dropped, because each slave latch holds near its metastable point and every point fell back to gmin stepping (more than 5 minutes for a single comparator).

| threshold (mV) | nominal | typical | slow | cold | fast |
|---|---|---|---|---|---|
| th_1 | -150 | -150.30 | -150.24 | -151.01 | -149.86 |
| th_2 | -100 | -99.93 | -99.74 | -100.41 | -99.66 |
| th_3 | -50 | -49.85 | -49.65 | -50.08 | -49.74 |
| th_4 | 0 | 0.00 | 0.00 | 0.00 | 0.00 |
| th_5 | 50 | 49.87 | 49.67 | 50.10 | 49.76 |
| th_6 | 100 | 100.03 | 99.82 | 100.48 | 99.78 |
| th_7 | 150 | 150.66 | 150.51 | 151.29 | 150.34 |
| worst error | | 0.66 | 0.51 | 1.29 | 0.34 |

These are nominal devices. The mismatch run belongs to the adc bench, with the follower pair in front of the ladder. With the error amplifier's mirror at w=8u l=1u, the same deck (`benches/unit/run benches/unit/adc_thresholds.sp CORNER` at commit be182c5) gives every threshold within 0.03 mV of the table at each corner.

## Clocked thresholds and codes

The flash ADC testbench clocks the ADC at 8 GHz and steps the input through every code, holding each for two samples, then walks each threshold with 1 mV steps from 5 mV below to 5 mV above and back. A clocked threshold is the mean of the rising and falling crossings, and half their difference is the hysteresis.

| threshold (mV) | ramp | clocked | difference | hysteresis |
|---|---|---|---|---|
| th_1 | -150.30 | -149.61 | 0.69 | 0.85 |
| th_2 | -99.93 | -98.71 | 1.22 | 1.31 |
| th_3 | -49.85 | -47.80 | 2.05 | 0.81 |
| th_4 | 0.00 | 2.11 | 2.11 | 1.31 |
| th_5 | 49.87 | 52.00 | 2.13 | 0.82 |
| th_6 | 100.03 | 102.37 | 2.34 | 0.83 |
| th_7 | 150.66 | 153.5 to 154.5 | about 3.4 | 1.5 to 2.5 |

The rising crossing of th_7 lay above the top of its staircase (155 mV). Comparator 7 stayed low up to 155 mV and went high on the 157 mV lead-in step of the falling staircase, so only a range is given. The deck's summary print failed on that missing crossing, and the table above was read from the crossings the run logged. The print has since been split into one line a threshold, and the deck has not been run again after that edit.

The clocked thresholds sit 0.7 to 3.4 mV above the ramp thresholds at typical, growing towards the top of the range. The cause has not been isolated. The comparator testbench shows a related effect, a dynamic offset of 2 to 3 mV after a full-scale sample of the other sign. Until it is understood, the lane's link model should take its thresholds from a clocked measurement, or add this difference to the ramp figures.

All 16 codes were decoded correctly (second sample of each two-sample step through every code, including full-scale steps of 350 mV). An earlier version of the ladder, with 0.5 pF of PMOS drain behind 250 ohm on tap 0, failed 3 of these 16 on the outer comparators, because that capacitance took current from the ladder for two samples after each full-scale step.

## Thresholds at the buffer input

The specification's threshold rows are judged by the adc bench (`benches/adc.py`, the `adc` command bench in the sign-off run). It carries the bias block, the front end with its 150 fF pads behind a 50 ohm driver, one flash ADC on its clock driver (fed from a clock input buffer as in the lane) and a first 1:2 input stage on each encoder output with its clock held, as the lane has them on its replica ADCs. The other three follower outputs are each loaded with 370 fF, the flash ADC's input. A threshold is taken at the follower's input (the CTLE output), so the follower pair, the ladder and the comparator all count. Since the front end was drawn, sign-off runs the bench on its extraction (capacitance only).

A run has three parts.

- A static pass of DC operating points on the whole bench with every master held in track. The clock buffers and the ADC's spine are AC-coupled, so the track levels are forced on the comparators' clock nets through 10 ohm as well. The first point, at zero drive, gives every later deck its start on each transistor terminal, which brings an operating point from about 6 to about 1.5 CPU s at typical. A first round takes a point at each nominal threshold (through the typical drive gain) and at both ends of the drive map, and each later round adds a point at every threshold not yet within 3 mV of both points that it is interpolated from. A threshold is the zero crossing of the comparator's preamp output against the follower input. The bench reads each comparator's tap difference there too, which is its preamp's input offset. The points give the drive map, and a 0.9 ns transient after them gives the front end's step response at the clocked run's read instants. `threshold_error_mv` is the worst of these thresholds against k x 50 mV.
- A clocked run at 8 GHz. Each comparator is visited once from below in five samples about a centre c (its static threshold plus the clocked minus static offset of the nominal typical run): a lead sample at c - 10 mV, then c - 10 mV and c + 10 mV after a low decision (the rising pair), then c + 10 mV and c - 10 mV after a high decision (the falling pair). The drive is predistorted from the step response, so that the follower input meets each target at the read instant, 10 ps before the comparators' clock edge. In each pair the crossing is interpolated on the master latch's imbalance at the clock edge. The clocked threshold is the mean of the rising and falling crossings, and the hysteresis half their difference. A comparator whose samples do not decide as planned moves its window a quarter of its half width towards the miss and widens it by half, and after four clocked runs the bench exits with an error. The bench prints the clocked thresholds and `dynamic_offset_mv`, the largest clocked minus static difference, which gates no row.
- A memory test on nominal devices (design review L2, M3 and Q8). For each comparator a sample at -200 mV is followed by a small sample aimed at +1 mV of tap difference at the aperture and by a second small sample aimed at +3 mV, then the same with the signs reversed. The aperture is taken at the comparators' own clock crossing. The first small level changes 30 ps after the previous bench clock edge, past the comparators' edge, so the taps have almost a whole period to settle. Its drive and that of the sample after it are corrected together from the measured taps, in up to three runs, until every tap is within 0.3 mV of its aim. Each small decision is judged against the sign of its own tap difference (`memory_errors`, and `memory_untested` for a tap under 0.5 mV). Each comparator's memory comes from a fit of its master's imbalance at the clock crossing over its four small samples, m = g tap + b + M s, where s is +1 after a high decision and -1 after a low one. M / g is the input that the previous decision is worth, positive where it pulls the next decision its own way. A fit is kept only where it holds every sample within 1 mV, and `memory_mv` is the kept value of largest size, with its sign. A comparator without a kept fit is counted in `memory_unresolved`, and the bench prints why. The fit also gives -b / g, the tap difference at which the master balances in that run.

The highest Vce (`vce_max_v`) is taken over the operating point and the threshold visits. The memory test needs a drive far beyond the bench driver's swing at the pads, so its Vce is printed as a note only.

We moved the thresholds to DC operating points because neither the old 1.5 ns ramps nor held levels of a practical length reach the DC threshold. After a step from zero drive to th_7's level, with the clock held in track at typical, comparator 7's preamp output moved from -11.2 mV at 1 ns to +2.6 mV at 60 ns with a time constant of about 12 ns, and the follower input drifted by 1.06 mV at the same drive. Both come from self-heating (schematic, a deck built from the bench's netlist). The preamp pair that saw one sign for a long time keeps about 2 mV of input offset for tens of nanoseconds, so a ramp ten times slower, or levels held until the taps settle electrically, would still read the history of the input. A DC operating point is the limit of a held level.

A separate DC deck of the front end and one flash ADC without the clock buffers and next stages (`benches/unit/adc_dc_thresholds.sp`, two operating points about each threshold) agrees with the bench. `tests/test_adc_dc.py` runs both at typical on the schematic and holds them to 0.2 mV, and it passed at commit 8b56848. The table gives the deck's output (`benches/unit/run benches/unit/adc_dc_thresholds.sp typical`, which prints six significant digits) and the bench's static pass called as the test calls it, both at commit 8b56848.

| threshold (mV) | th_1 | th_2 | th_3 | th_4 | th_5 | th_6 | th_7 |
|---|---|---|---|---|---|---|---|
| DC deck | -151.324 | -100.683 | -50.2303 | 0.0000 | 50.2303 | 100.6834 | 151.3235 |
| bench, static pass | -151.3231 | -100.6834 | -50.2302 | 0.0000 | 50.2302 | 100.6834 | 151.3235 |

They agree within 0.001 mV at every threshold, the resolution of the deck's print.

Nominal devices at every corner, from `signoff sim signoff/kresta.toml adc --corner X --samples 0` at commit 6f9d9df, on the extracted front end with every other block from its schematic. The cold column comes from the same bench at commit 8b56848 on the earlier layout of commit f0a4d67, because on the present layout the static pass found no operating point at zero drive there, with KLU and with the sparse solver (the bias block's xqa1 named), so the bench stopped (pending list).

| figure | typical | slow | cold | fast |
|---|---|---|---|---|
| worst threshold error, DC (mV) | 1.32 | 1.74 | 2.12 | 0.83 |
| th_1 and th_7, DC (mV) | -151.32, 151.32 | -151.74, 151.74 | -152.12, 152.12 | -150.84, 150.84 |
| clocked th_1 and th_7 (mV) | -153.12, 154.27 | -153.06, 155.22 | -153.31, 155.01 | -152.82, 153.64 |
| clocked minus DC, largest (mV) | 3.00 | 3.48 | 2.91 | 2.98 |
| hysteresis, largest (mV) | 2.73 | 8.52 | 6.39 | 0.54 |
| highest Vce (V) | 1.483 (bias, vbn helper) | 1.411 (bias, vbn helper) | 1.478 (front end) | 1.591 (bias, vbn helper) |
| lowest latch tail at the operating point (V) | 0.595 | 0.548 | 0.479 | 0.661 |
| small samples decided against their own taps, of 28 | 4 | 21 | 20 | 0 |
| comparator memory M / g (mV) | -2.14 to -1.96 | +3.26 to +3.73 | +3.18 to +3.67 | -1.73 to -1.61 |
| `memory_mv` | -2.14 (2 not resolved) | +3.73 (1 not resolved) | +3.67 (2 not resolved) | -1.73 |
| master balance point at the taps (mV) | -1.18 to +0.34 | -1.42 to +1.66 | -1.25 to +1.71 | -0.32 to +0.28 |
| memory runs, and the last taps' largest distance from their aims (mV) | 3, 0.09 | 3, 0.23 | 3, 0.10 | 3, 0.03 |
| CPU s | 287 | 358 | 286 | 301 |

The DC thresholds lie 0.8 to 2.1 mV outside k x 50 mV, largest at th_1 and th_7, because the follower's gain is below one and the ladder's end segments carry the comparators' base currents, so `threshold_corners` is met at every corner. They replace the thresholds of the earlier bench, which read 3.44, 5.39, 4.73 and 3.86 mV at typical, slow, cold and fast from its ramp and clocked run.

After the vbn helper's collector resistor went to 400 ohm and the error amplifier's mirror to W/L 8 (commit be182c5, the mirror since taken back), the fast corner was run on the earlier bench and schematic front end (`signoff sim signoff/kresta.toml adc --corner fast --samples 0 -j 1`, 174 CPU s). The vbn helper read 1.463 V (1.591 V before) and the highest Vce became the CTLE input pair's at 1.544 V. With fast transistors and slow passives (`python3 -m kresta.crossed --decks adc --corners fast_passives_slow`, same commit) the helper read 1.473 V against 1.602 V before. The table above predates that repair, so its bias-block Vce figures are the old ones.

The clocked thresholds sit up to 3.5 mV from the DC ones, outwards at th_1 and th_7 and +0.79 to +1.97 mV at th_4. Part of this is each preamp pair's self-heating from the order of the visits, which run upwards from th_1, so every comparator above the one being visited has seen only lower inputs since the operating point. Part is the reads at the follower input, because the taps still lag it after each 20 mV step. Two typical runs on the earlier layout, made while the bench was being changed and differing only in the window centres (3.5 mV apart at th_7), gave clocked th_7 values 0.85 mV apart, and the hysteresis takes in about half the lag. The two parts were not separated, so `dynamic_offset_mv` is a guide and gates nothing.

The memory test's decisions are judged against the taps at the comparators' clock crossing, and a fit is kept only where it holds every small sample within 1 mV. Where it holds, the previous decision is worth -2.14 to -1.96 mV at typical (five comparators), +3.26 to +3.73 mV at slow (six comparators), +3.18 to +3.67 mV at cold (five comparators) and -1.73 to -1.61 mV at fast (all seven comparators). A positive value pulls the next decision towards the previous one, which is the master's slow track of design review L2, and a negative one pushes it the other way, so the 1 mV aim is missed at every corner. A comparator without a kept fit decided small samples of one sign alike whatever came before, or against the order of its own taps. That happens where it balances near or beyond the ±3 mV samples in the run, from its preamp pair's self-heating as in the clocked thresholds, and where the taps still move at the clock crossing (at fast the earlier bench found the comparators' effective sampling instant after it). No memory is claimed for those comparators.

The follower and ladder still keep several millivolts of a 350 mV jump a sample later (design review M3). The bench sets that aside by aiming at the tap difference, and the model does not carry it yet.

Mismatch, 16 fixed-seed samples at typical (`signoff sim signoff/kresta.toml adc --corner typical --samples 16`, started at commit e4e9d9d), worst threshold error. The later commits up to 8b56848 changed only the memory test, which a mismatch sample skips. These samples ran on the front end extracted from the layout of commit f0a4d67. The layout has changed since, and the samples were not run again on it.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| error (mV) | 7.22 | 3.19 | 2.69 | 8.46 | 9.71 | 4.47 | 5.81 | 4.83 | 5.93 | 2.86 | 3.20 | 2.91 | 4.70 | 9.54 | 2.54 | 2.54 |
| earlier ramp bench (mV) | 7.97 | 3.99 | 3.82 | 6.66 | 13.08 | 5.63 | 5.21 | 6.04 | 7.72 | 4.01 | 7.49 | 8.47 | 5.58 | 8.30 | 5.89 | 4.94 |
| CPU s | 203 | 222 | 227 | 246 | 216 | 602 | 644 | 205 | 269 | 167 | 246 | 269 | 262 | 234 | 243 | 269 |

Three of the 16 samples are over the 8 mV limit (samples 4, 5 and 14), so `threshold_mismatch` is not met. The tap difference that the bench reads at each threshold splits a sample's error between the comparator and the follower and ladder. In sample 5, th_1 lies -8.39 mV from its nominal-device value at typical with -5.35 mV of tap difference there, which is the comparator's own input offset, and the follower pair and the ladder give the rest. The same seeds gave 3.82 to 13.08 mV in the earlier bench on the schematic. The follower and ladder part is where design review M1 puts most of the spread, in the ladder's current reference and the bandgap, whose repair is not built.

A mismatch sample costs 167 to 269 CPU s where KLU finds every operating point, against about 130 s in the earlier bench, because every operating point runs on the unmerged netlist. In samples 6 and 7 the first operating point of the first round (at th_1's level) failed under KLU with the bias block named, while every later point converged, and the sparse solver took that round, which brought those samples to 602 and 644 CPU s.

The planted fault (every unit of one preamp input side at Nx = 2, applied to a copy) was run at typical with `signoff sim signoff/kresta.toml adc --corner typical --samples 0` at commit 828070b. Every threshold moved down by 20.3 to 20.4 mV, with -20.23 mV of tap difference at each, and `threshold_error_mv` read 21.74 mV, so `threshold_corners` fails at that corner as it must. The other corners were not run with the fault.

## Headroom

Extremes over the threshold deck's ramp (±200 mV differential), from `benches/unit/run benches/unit/adc_thresholds.sp CORNER` at commit be182c5, schematic.

| quantity | cold | fast | rule |
|---|---|---|---|
| bottom sink Vce, min | 1.087 V | 1.319 V | |
| bottom sink Vce, max | 1.283 V | 1.516 V | at most 1.6 V |
| top source Vsd, min | 0.564 V | 0.559 V | |
| error amplifier tail resistor, min | 0.472 V | 0.469 V | at least 0.4 V |
| error amplifier Vce, output side | 0.762 V | 1.106 V | at most 1.6 V |
| error amplifier Vce, diode side (mirror at w=8u l=1u, since taken back) | 0.887 V | 1.227 V | 0.4 to 1.6 V |
| Mref Vsd | 0.515 V | 0.741 V | |

The error amplifier's diode-side HBT sits lowest where the mirror PMOS needs the most Vsg. With the mirror at w=4u l=2u it fell to 0.33 V at slow and 0.23 V with slow transistors and fast passives (failure notes). Raising the amplifier's input common mode would lower it further, because its emitters follow vbg while its collector hangs from vcc by one Vsg, and lowering it would take the tail resistor under 0.4 V at cold. A mirror at W/L 8 in the same gate area (w=8u l=1u) was built and gave the figures below (the threshold deck at each corner and `make crossed DECKS=adc_thresholds` at commit be182c5), but with it the adc bench's first operating point at slow failed under KLU and with the bandgap start, and its sparse-solver fallback ran past ten minutes in the clean-clone run on commit 21d01ab. The mirror went back to w=4u l=2u, so the diode side keeps 0.33 V at slow, which stands on the pending list.

| corner | diode side Vce | output side Vce | tail resistor | rf error |
|---|---|---|---|---|
| typical | 1.028 V | 0.934 V | 0.503 V | 0.06 mV |
| slow | 0.778 V | 0.755 V | 0.603 V | 0.03 mV |
| cold | 0.887 V | 0.762 V | 0.472 V | 0.07 mV |
| fast | 1.227 V | 1.106 V | 0.469 V | 0.07 mV |
| fast transistors, hot, low supply | 0.858 V | 0.840 V | 0.600 V | 0.03 mV |
| slow transistors, fast passives | 0.731 V | 0.688 V | 0.604 V | 0.04 mV |
| fast transistors, slow passives | 1.260 V | 1.166 V | 0.468 V | 0.06 mV |

The two sides now sit within 0.13 V of each other, and the largest rf error over these corners fell from 0.27 mV to 0.07 mV.

Comparator headroom is given in the comparator's own note. In the lane on the re-biased spine, the lowest comparator tail at the operating point is 0.480 V at cold (a slave tail unit of comparator 4), against 0.340 V with the spine taken straight from the drivers.

## Start-up

`benches/unit/adc_startup.sp` starts the bias block, the front end and one flash ADC from zero with the supply ramped over 100 ns and the clock pins static and balanced. At cold (`benches/unit/run benches/unit/adc_startup.sp cold` at commit be182c5, schematic) vbg enters 1% of its final value at 253.6 ns, the ladder reference at 388.4 ns and both ladder spans (150.2 mV) at 387.9 ns. The reference loop is slew-limited by its 4 pF, so the ADC thresholds are not valid for about 0.4 us after the supply is up.

## Lane runs

We ran the lane (`signoff sim signoff/kresta.toml lane --corner X`, schematic) with the re-biased spine and the re-biased demux_cml clock (demux_cml's own note) at every corner. The earlier figures are those of the same bench with the spine taken straight from the drivers.

| figure | typical | slow | cold | fast | limit |
|---|---|---|---|---|---|
| bit errors in bits counted | 0 in 240 | 0 in 240 | 0 in 240 | 0 in 240 | 0 |
| inner eye after the DFE | 105.54 mV | 96.82 mV | 107.77 mV | 128.21 mV | at least 75 mV at slow |
| inner eye, earlier design | 105.54 mV | 96.76 mV | 105.98 mV | 151.31 mV | |
| AMI eye against the transistor eye | 2.93% | 0.03% | 18.49% | 10.55% | at most 20% |
| lowest tail Vce at the operating point | 0.583 V (xd0) | 0.550 V (comparator 4 master) | 0.425 V (encoder) | 0.641 V (xd0) | at least 0.4 V |
| highest Vce at the operating point | 1.454 V (bias) | 1.340 V (bias) | 1.293 V (ADC 0 clock driver) | 1.576 V (bias) | at most 1.6 V |
| capture setup at xd0 | 33.1 ps | 14.7 ps | 20.3 ps | 33.7 ps | |
| capture hold at xd0 | 75.2 ps | 78.5 ps | 76.0 ps | 73.4 ps | |
| CPU time of the run | 1,163 s | 935 s | 1,293 s | 1,247 s | at most 1,300 s |

The eye at slow is where it was, so the 68 mV eye at slow met with the averaged comparator on this spine did not come from the spine. At cold the lowest tail is an encoder tail unit (xqb1t1). The first 1:2's tails sit at 0.472 V there, and with the spine alone (the first 1:2 on the retimer's level) they were the lowest in the lane at 0.377 V, with 0 errors, a 106.48 mV eye and 1,404 CPU s.

Capture setup and hold are now read at xd0's inner clock (clkp, clkn), which leads the retimer's output by 2.1 ps at cold. Read at the retimer's output as before, setup is 22.5 ps at cold and 17.1 ps at slow, against 26.5 ps and 14.4 ps with the earlier design. At cold most of that change comes from the latest encoder transition, which falls 58.8 ps after ADC 0's clock edge against 54.4 ps in the spine-only run and moves with the sampling instant. The setup at slow stays under the 25 ps of the capture item on the pending list.

At fast the eye fell from 151.31 to 128.21 mV. The codes are 3-bit, so the decision values take discrete levels, and the eye is set by three bits at 64.1 mV where the next level up is 77.1 mV. The thresholds and the pulse response match the earlier run's, while the sampling phase moved from 0.256 to 0.263 UI, and the AMI model on this run's phase reads 141.74 mV against 131.4 mV before. A code one step away on a few samples near a threshold is the likely cause, and it was not isolated.

The CPU times come from a machine shared with other jobs (load 5 to 10 on 8 cores). At typical the clock delay deck's operating point failed under KLU and the sparse solver took it (56 CPU s for that stage against 20 s at slow and cold).

## Not done

- The clocked thresholds differ from the DC thresholds by up to 3.5 mV. The preamp pairs' self-heating from the order of the visits and the taps' lag behind the follower input both contribute, and they were not separated.
- The memory test judges each decision at the comparators' clock crossing, while the taps are still moving there and the effective sampling instant may fall later. The aperture was not measured.
- The memory test's small samples are aimed at fixed tap differences, so a comparator that balances more than 3 mV from zero in the run decides all of them alike and its memory is not resolved.
- The bench costs more than before. A nominal run took 286 to 358 CPU s, against 126 to 189 s, and a mismatch sample 167 to 269 s where KLU found every operating point, against about 130 s. The four corners, the fault's four reruns and these 16 samples add up to about 116 CPU minutes, against the plan's 55. The memory test's runs are the largest part of a nominal run, and about half of a mismatch sample is its clocked run, whose figures no sampled row reads, so skipping it there would save about 100 CPU s a sample. Neither cut is made.
- The th_7 staircase is too narrow for the clocked threshold and should reach 8 mV above nominal.
- Ladder current is 14.1 mA for four ADCs against 11 mA planned.
- The reference loop has no ac loop-gain check.
- The encoder outputs are loaded by a capacitor, not by the demux_cml inputs.
- The threshold deck and the flash ADC testbench here have no mismatch run. The adc bench has.
- The flash ADC testbench (`benches/unit/run benches/unit/flash_adc.sp`) was run again at typical and cold. Its ac part gives the tap delay figures above (6.54 and 7.91 ps, 1.38 ps spread, 0.37 pF at typical), but its transient stops at the operating point at both corners, with the default solver and with KLU and the bandgap start, so the codes and clocked thresholds were not measured with the re-biased spine. At DC the spine leaves every latch balanced.
- The crossed-corner flash ADC deck was not run again with the re-biased spine. The one-ADC threshold deck (`benches/unit/adc_thresholds.sp`), with the spine held in track, was run again at every corner on the model bench's netlist and gave the thresholds table to within 0.01 mV.
