# kresta receive lane datasheet

kresta receives 16 GBd NRZ on IHP SG13G2. The input is terminated to an on-chip VTERM, equalised by one emitter-degenerated HBT CTLE stage and buffered by four emitter-follower pairs into four interleaved 3-bit flash ADCs. The ADCs sample blind at two samples per UI on quadrature 8 GHz clocks, with no phase adjustment. ADC 0's codes pass a CML 1:2 clocked by a 4 GHz clock, divided from I and retimed on ADC 0's falling clock edge. The codes are decided by a back end that interpolates the decision point between the two samples of each bit and applies a speculative one-tap DFE with eight phase-binned coefficients, adapted by the desired-waveform technique.

The front end (termination, CTLE and followers) is drawn, and every bench that carries it simulates its extraction (capacitance only). The other blocks are simulated from their schematics. Every figure below comes from ngspice 45 with the kit's models, names the run that made it and says whether the front end was the schematic or the extraction.

## Ports of rx_lane

| port | direction | description |
|---|---|---|
| inp, inn | in | data input after the pads, terminated 2 x 50 ohm to VTERM = 0.76 vcc |
| ckip, ckin | in | I clock, 8 GHz, terminated 100 ohm differential |
| ckqp, ckqn | in | Q clock, 8 GHz, lagging I by 90 degrees |
| vcc_bias, vcc_fe, vcc_ck, vcc_adc, vcc_div, vcc_dmx | supply | 2.5 V, one per block kind |
| vss | supply | ground |

ADC codes, ADC 0's first 1:2 outputs and the retimed 4 GHz clock are probed as inner nets by the lane bench. The replica demultiplexers are demux_cml_input, the first latch of each path of demux_cml with the same loads, data pairs and tails, with their clocks held.

## Blocks at typical

| block | copies in the lane | supply current | run |
|---|---|---|---|
| bias | 1 | 1.72 mA | benches/unit/bias.sp, typical |
| rx_frontend | 1 | 21.2 mA | benches/unit/rx_frontend_tran.sp, typical |
| clock_buffer, input (units=24) | 2 | 6.04 mA | benches/unit/clock_buffer.sp, typical |
| clock_buffer, ADC driver (units=52) | 4 | 13.07 mA | benches/unit/clock_buffer.sp, typical |
| flash_adc (ladders, reference loop, 7 comparators, encoder) | 4 | 37.97 mA | benches/unit/flash_adc.sp, typical |
| comparator | 28 | 4.02 mA | benches/unit/comparator.sp, typical |
| encoder | 4 | 5.74 mA | benches/unit/encoder.sp, typical |
| demux_cml (units=12) | 3 | 2.94 mA | benches/unit/demux_cml.sp, typical |
| demux_cml_input (units=12) | 9 replica first 1:2 inputs on ADC 1 to 3 | not run alone | |
| demux_cml_input (units=6) | 6 second-level inputs on ADC 0 | not run alone | |
| divider_cml | 1, and 1 dummy on Q | 4.26 mA | benches/unit/divider_cml.sp, typical |
| retimer | 1 | 8.39 mA | benches/unit/retimer.sp, typical |

The sizing notes in `doc/sizing` give each block's sizes, measured figures and headroom at cold and fast.

## Lane results

Lane bench (`benches/lane.py`), every block of the data path as transistors. The first table is the schematic front end, from the clean-clone run of `.ci/run` (`signoff run`) on commit 118b0d6, with the re-biased spine and the follower tails behind 125 ohm. The captured codes are decided by the RTL (a Verilator build of `rtl/`) with the coefficients and S_AVE that the RTL found on the link model at the corner, and the C++ back end, run beside it on the link model, must reach the same coefficients bit for bit. Each run carries 2 words plus 2 samples after the flight time, so it proves no low error rate.

The decided bits are compared with the bits sent, at the lag where the two streams correlate best. That correlation must reach 0.5 and lead every other lag by 0.5, and a constant or unaligned stream stops the run. Errors are counted after a lead-in of 16 bits. Each decision value is labelled by the bit that was sent, so a closed eye reads negative. Capture setup is the shortest time from a transition of ADC 0's encoder outputs to the next crossing of the retimed 4 GHz clock on the first 1:2's clock pairs, behind its clock coupling, and capture hold the shortest time from a crossing to the next transition. Each ADC's seven thresholds are measured at the corner through the front end, follower included, and are referred to ADC 0's input. The link model quantises each ADC with its own thresholds. CPU time is that of the bench and of its ngspice runs, on a machine shared with other jobs, where two identical runs can differ by 8 to 26%.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 |
| bits counted against the bits sent | 240 | 240 | 240 | 240 | at least 127 |
| lead-in bits | 16 | 16 | 16 | 16 | at most 32 |
| lag of the decisions behind the bits sent | 0 | 0 | 0 | 0 | |
| channel loss at 8 GHz | 14.23 dB | 14.23 dB | 14.23 dB | 14.23 dB | at least 14 dB |
| inner eye after the DFE | 105.8 mV | 96.8 mV | 107.5 mV | 128.3 mV | at least 75 mV (at slow) |
| AMI inner eye on the same channel, front end, thresholds, start phase and bits (model) | 82.4 mV | 96.5 mV | 88.5 mV | 141.8 mV | |
| AMI eye against the transistor eye | 22.1% (not met) | 0.3% | 17.6% | 10.5% | at most 20% |
| ADC 0 first 1:2 against encoder codes | no mismatch | no mismatch | no mismatch | no mismatch | |
| capture setup at ADC 0's first 1:2 | 33.0 ps | 14.7 ps | 25.3 ps | 34.8 ps | |
| capture hold at ADC 0's first 1:2 | 75.2 ps | 78.5 ps | 76.0 ps | 73.4 ps | |
| ADC 0's clock edge after the pulse peak at the ADC input, first counted word | 0.268 UI | 0.273 UI | 0.270 UI | 0.263 UI | |
| main cursor at the ADC input | 134.1 mV | 126.8 mV | 143.2 mV | 129.3 mV | 120 to 160 mV |
| first post-cursor at the ADC input | 26.0 mV | 38.8 mV | 32.8 mV | 18.3 mV | at most 40% of main |
| thresholds th_1 .. th_7, each of the four ADCs (mV) | -151.5 .. 151.0 | -151.0 .. 150.6 | -151.9 .. 151.6 | -151.5 .. 150.9 | k x 50 mV |
| clock delay, bench pin to ADC 0's comparator clock (the spine) | 15.5 ps | 20.3 ps | 18.2 ps | 12.2 ps | |
| highest Vce at the operating point | 1.45 V | 1.34 V | 1.29 V | 1.58 V | at most 1.6 V |
| lowest tail Vce at the operating point | 0.58 V | 0.55 V | 0.42 V | 0.64 V | at least 0.4 V |
| CPU time of the run | 1034 s | 1002 s | 1280 s | 1269 s | at most 1,300 s |

On the schematic front end the comparators sample their taps 14.9 ps (typical) and 17.8 ps (slow) before ADC 0's clock edge (lane runs on commit c44ab0e), and at typical the taps lag the follower output, which is the ADC input, by 5 to 9 ps (lane run at typical on commit c11942e; model note, "Comparator aperture" and "Results"), so at typical the counted samples start about 0.05 to 0.11 UI before the eye centre, not a quarter UI from it.

The runs spent 30 to 53 s on the operating point and ac analysis, 20 to 22 s on the clock delay (56 s at typical, where its operating point fell back to the sparse solver), 36 to 46 s on the thresholds, about 1 s each on the link model, the decision and the AMI comparison, and 847 to 1,172 s on the transient. The operating point converged with KLU at every corner once the bandgap core and the first 1:2s' clock re-bias were started near their working state. Joining identical parallel branches (95 nets, tail units on their own emitter resistors) before merging exact duplicates leaves 1,174 npn13G2 in the flattened lane against 1,488 (counted on the netlists with `kresta/netlist.py`), with every captured code and figure the same as before. The four ADCs gave the same thresholds to 0.1 mV at each corner, as they should without the mismatch library. The capture setup at slow, 14.7 ps, is short of the 25 ps that finding L1 of the kresta design review asks for. The retimed encoder that L1 calls for was built and passed its own deck, but it is not in the lane yet (failure notes). The comparators' clock spine and the first 1:2's clock are AC-coupled and re-biased near 0.6 vcc, which brings the lowest tail at cold to 0.42 V (an encoder tail unit). With that change the eye at fast fell from 151.3 to 128.2 mV, and the cause was not isolated (flash ADC note). The RTL adapted the eight coefficients over 400 words (51 200 samples) of the link model at +200 ppm, with no model errors, before the lane was decided. At typical the coefficients were 4.8, 21.9, 50.1, 27.5, 20.3, 10.8, 3.7 and -3.0 mV with S_AVE 128.5 mV.

At typical the AMI eye sits one decision level (about half an LSB) below the transistor eye, 22.1% apart, so `ami_agreement` is not met there. With the re-biased spine alone the same comparison read 2.9% (108.6 mV against 105.5 mV), and with the follower tail resistors alone 3.0%, so with both one sample near a threshold is likely quantised differently by the model. Which sample, and whether the model's static thresholds (the comparators decide at clocked ones, up to about 2 mV apart in the adc bench) are the cause, was not isolated.

The AMI comparison runs the IBIS-AMI library with the lane's own front-end response (a vector fit of its ac sweep), its per-ADC thresholds, its start phase and its bits, coefficients preset to the lane's and frozen, and no noise or jitter, since the transistor transient has none (`doc/model.md`).

### Lane on the extracted front end

These runs take the drawn front end from its extraction (capacitance only, flat) and every other block from its schematic, from the clean-clone run of `.ci/run` on commit 8c4cbe0, with the bias block's repaired vbn helper, the model's tap-fitted comparators and the lane's four corners running side by side with the other benches on 8 cores.

The logic in these runs is the reduced form with the four-bin phase (logic note), primed with 24 model words, and the AMI model is primed with the same words' bits. With it the inner eye read 97.88, 51.29, 90.71 and 130.08 mV, against 112.74, 53.65, 90.12 and 139.79 mV with the earlier logic in the run on commit db505aa, and every corner still decided its 240 bits without error.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 |
| bits counted against the bits sent | 240 | 240 | 240 | 240 | at least 127 |
| lead-in bits | 16 | 16 | 16 | 16 | at most 32 |
| channel loss at 8 GHz | 14.23 dB | 14.23 dB | 14.23 dB | 14.23 dB | at least 14 dB |
| inner eye after the DFE (mV) | 97.88 | 51.29 | 90.71 | 130.08 | at least 75 mV (at slow) |
| AMI inner eye on the same run (model, mV) | 98.35 | 65.44 | 98.76 | 146.18 | |
| AMI eye against the transistor eye (%) | 0.48 | 27.58 | 8.87 | 12.37 | at most 20% |
| ADC 0 first 1:2 against encoder codes, mismatches | 0 | 0 | 0 | 0 | |
| capture setup at ADC 0's first 1:2 (ps) | 27.20 | 10.60 | 21.70 | 32.40 | |
| capture hold at ADC 0's first 1:2 (ps) | 75.20 | 78.40 | 75.90 | 73.40 | |
| ADC 0's clock edge after the pulse peak at the ADC input, first counted word (UI) | 0.268 | 0.273 | 0.270 | 0.263 | |
| highest Vce at the operating point (V) | 1.306 | 1.277 | 1.293 | 1.420 | at most 1.6 V |
| lowest tail Vce at the operating point (V) | 0.583 | 0.550 | 0.425 | 0.641 | at least 0.4 V |
| CPU time of the run (s) | 1,352 | 1,252 | 1,533 | 1,635 | at most 1,300 s |

In the clean-clone run on commit b2230b9 (extracted front end, the same figures as above) the lane's aperture sweep put the comparators' sampling 14.9, 17.8, 17.2 and 12.3 ps before ADC 0's clock edge at typical, slow, cold and fast (model note, "Comparator aperture"), and that run's ac sweeps put the centre tap's pulse peak 6.5, 10.0, 7.0 and 5.0 ps after the ADC input's (read on a 0.5 ps grid with the bench's own pulse routine, by a script that is not kept), so the counted samples start about 0.07, 0.17, 0.12 and 0.01 UI before the eye centre, not a quarter UI from it.

Every run decided its 240 counted bits without error. The inner eye at slow misses the 75 mV row, and the AMI comparison misses its 20% there while it meets it at typical, cold and fast. The extraction puts 74.9 and 78.6 fF of wiring on the CTLE outputs ctlp and ctln (6.9 fF between them), against the schematic's estimate of 15 fF a side, so the CTLE's output pole falls. At slow the main cursor at the ADC input is 120.8 mV and the first post-cursor 43.9 mV (126.8 and 38.8 mV on the schematic). An earlier floor plan with about 120 fF on each collector gave 20.13 mV at slow, and a drawing with the collector tracks over their units (57 fF a side, not in the product) about 69 mV (failure notes). The lane keeps 1,244 npn13G2 after merging on the extraction against 1,174 on the schematic, because the 80 tail units each carry their own coupling capacitors.

### Run cost

The transient takes about nine tenths of a lane run, and its cost is set by the 2 ps step cap, the breakpoints of the bench's drivers and about four Newton iterations a timepoint. We compare runs by timepoints and iterations, which the bench prints for each deck, because the CPU time moves with the machine's load. In the typical run on the schematic (`python3 benches/lane.py --corner typical` on commit 3acb3d9, load 10 to 13) the transient took 14,393 timepoints and 56,034 iterations, of which 6,800 steps ran at the cap. After each of the 1,524 corners of the PWL drivers ngspice cut the step to 0.2 ps and doubled it back, which made about a third of the timepoints. Device loads took 66% of the transient's time and KLU's factorisation 18%.

- Every KLU operating point without a nodeset (the ac deck, the clock delay deck and the transient) skips the first Newton try with `option noopiter`. That try failed on the self-heating limiter's NaN at every corner in all four decks, after 100 iterations in the lane's, and gmin stepping starts afresh after it. The transient that follows is the same to the last digit: at fast a run on the schematic (`python3 benches/lane.py --corner fast`, the decks of 70ab660 with the front-end schematic of c11942e) read every code, edge and encoder output of the four ADCs as the run before (0.000 ps, 0.00 mV), with 70,474 iterations against 70,575. This saves about 300 iterations a run, under 1%.
- The drivers keep their breakpoints. Without them on the data and the clocks a typical run on the schematic (the decks of be37f84 with the front-end schematic of c11942e) took 9,543 timepoints and 43,975 iterations, a third and a fifth fewer, but at fast two crossing codes of ADC 3 changed (failure notes). With only the data driver free of breakpoints a fast run kept every code and took 6% fewer timepoints and 5% fewer iterations, and it was not run at the other corners.
- Joining identical branches and merging exact duplicates leaves 1,174 npn13G2 in the schematic lane. On the extracted front end the join finds 25 nets instead of 95 and the lane keeps 1,244 npn13G2 and 18,634 equations against 17,487. The 80 tail units of the CTLE and the followers stay apart, because each unit's emitter net carries its own coupling to its neighbours and to floating metal. Equal capacitors to the same node would not stop a join, and parallel capacitors are added into one.

On the extracted front end the lane's CPU time was 1,352, 1,252, 1,533 and 1,635 s at typical, slow, cold and fast in the run on commit 8c4cbe0 while other work shared the machine, 1,064, 1,032, 1,263 and 1,309 s in the run on commit db505aa, and 1,299, 1,255, 1,497 and 1,558 s in the run on db275e8 while other work shared the machine, so the budget is met only on a quiet machine and `lane_cpu_budget` stays on the pending list. At cold the extracted lane's transient took 14,521 timepoints against 14,623 on the schematic (`signoff sim` on c11942e), so the step count does not explain the difference.

![eye at ADC 0 input](figures/lane_eye.png)
![training](figures/training.png)
![decision values](figures/decisions.png)

The figures come from the earlier typical lane run through `benches/plots.py`, and were not drawn again from the present bench. The training trace is the link model's, with the response and thresholds that the lane measured at typical.

## ADC thresholds

adc bench (`benches/adc.py`), on the extracted front end with every other block from its schematic. Every column and the 16 mismatch samples come from the clean-clone run of `.ci/run` on commit 8c4cbe0. It carries the bias block, the front end with its pads, one flash ADC on its clock driver and the first 1:2 input stages on its encoder outputs. Each threshold is the zero crossing of its preamp output at the follower input between DC operating points with every master in track, and the memory test judges each small sample against the comparator's own tap difference at its clock crossing (flash ADC note).

| figure | typical | slow | cold | fast | limit |
|---|---|---|---|---|---|
| worst threshold error, nominal devices (mV) | 1.32 | 1.74 | 2.12 | 0.83 | at most 8 |
| highest Vce, operating point and threshold visits (V) | 1.481 | 1.380 | 1.476 | 1.537 | at most 1.6 |
| memory test: decisions against their own taps or sign | 4 | 21 | 12 | 0 | none |
| comparator memory, largest resolved (mV) | -2.14 (2 of 7 not resolved) | 3.73 (1 of 7 not resolved) | none of 7 resolved | -1.73 (0 of 7 not resolved) | at most 1 (design review M3) |

In the 16 mismatch samples at typical the worst threshold errors were 4.73, 2.81, 6.94, 7.75, no value, 6.58, 7.49, 5.92, 1.75, 2.83, 7.74, 11.49, 3.90, 3.44, 2.48, 7.34 mV, 1 over 8 mV. Sample 5 gave no value, because its clocked run found no operating point with any of the bench's solvers (failure notes). The planted fault `preamp_side_nx2` (one preamp input side at Nx = 2) is run by the same sign-off at every corner against `threshold_corners`.

## Crossed corners

Each block deck below was run once at the slow and cold corners and at three crossings that the specification's ranges allow, with `make crossed` (`kresta/crossed.py`, schematic, outside CI). Fast-hot-low is ff transistors and passives at 2.375 V and 105 C. Slow-passives-fast is ss transistors (MOS ss, HBT wcs) with bcs resistors and capacitors at 2.375 V and 105 C, and fast-passives-slow is ff transistors with wcs passives at 2.625 V and 0 C, so each crossing sits at the supply and temperature of its transistor corner. Every deck ran to the end at every corner, and the flash ADC deck left some clocked thresholds unmeasured (below). The demux_cml deck was run again at all five with its clock AC-coupled and re-biased, and its rows below are from those runs. The adc bench, which widens a window until it holds both crossings, was then run at the three crossings with `make crossed DECKS=adc` and at slow and cold through `signoff sim`, with the re-biased spine, and measured every threshold there.

| block and figure | slow | cold | fast hot low | slow, passives fast | fast, passives slow | rule |
|---|---|---|---|---|---|---|
| bias: vbg (V) | 1.209 | 1.207 | 1.194 | 1.217 | 1.191 | |
| bias: tail unit current (uA) | 224 | 229 | 275 | 274 | 228 | |
| bias: highest Vce (V) | 1.29 | 1.25 | 1.40 | 1.26 | 1.58 | at most 1.6 |
| bias: vbg buffer tail (V) | 0.575 | 0.451 | 0.571 | 0.576 | 0.448 | at least 0.4 |
| clock_buffer: ADC 0 clock swing (V) | 0.336 | 0.344 | 0.339 | 0.341 | 0.341 | at least 0.3 |
| clock_buffer: skew of the four ADC clocks (ps) | 0.39 | 0.32 | 0.05 | 0.08 | 0.19 | |
| clock_buffer: lowest tail, input buffer (V) | 0.930 | 0.836 | 0.948 | 0.909 | 1.049 | at least 0.4 |
| clock_buffer: highest Vce (V) | 1.34 | 1.44 | 1.31 | 1.35 | 1.48 | at most 1.6 |
| demux_cml: error-free data window over 900 bits (ps), re-biased clock | 110 | 110 | 115 | 115 | 110 | |
| demux_cml: lowest tail (V), re-biased clock | 0.547 | 0.464 | 0.592 | 0.544 | 0.648 | at least 0.4 |
| demux_cml: highest Vce (V), re-biased clock | 1.14 | 1.12 | 1.13 | 1.14 | 1.22 | at most 1.6 |
| divider_cml: clock to output (ps) | 11.3 | 10.2 | 7.2 | 9.3 | 7.8 | |
| divider_cml: output swing (V) | 0.312 | 0.323 | 0.322 | 0.319 | 0.323 | at least 0.3 |
| divider_cml: clock swing at its clock pair (V) | 0.278 | 0.291 | 0.283 | 0.267 | 0.303 | |
| divider_cml: lowest tail (V) | 0.682 | 0.619 | 0.734 | 0.663 | 0.835 | at least 0.4 |
| retimer: delay from ADC 0's falling clock edge (ps) | 21.2 | 19.0 | 13.6 | 18.4 | 13.8 | |
| retimer: setup of the divider output (ps) | 61.1 | 61.2 | 62.0 | 61.7 | 61.7 | at least 25 |
| retimer: output swing (V) | 0.331 | 0.337 | 0.341 | 0.339 | 0.337 | at least 0.3 |
| retimer: lowest tail (V) | 0.680 | 0.618 | 0.732 | 0.658 | 0.837 | at least 0.4 |
| rx_frontend: peaking at 8 GHz (dB) | 6.30 | 7.57 | 7.28 | 6.76 | 8.16 | 6 to 9 |
| rx_frontend: input capacitance a side at 8 GHz, pad excluded (fF) | 54.8 | 54.7 | 50.5 | 57.1 | 49.2 | at most 80 |
| rx_frontend: return loss at 8 GHz, pads included (dB) | 11.74 | 11.76 | 12.47 | 12.22 | 11.91 | at least 9 (extracted) |
| comparator: decision errors | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator: lowest latch tail (V) | 0.504 | 0.406 | 0.514 | 0.489 | 0.674 | at least 0.4 |
| comparator: highest Vce (V) | 1.15 | 1.14 | 1.16 | 1.16 | 1.14 | at most 1.6 |
| comparator: input capacitance a pin (fF) | 70.4 | 70.5 | 56.9 | 72.6 | 58.7 | 50 (budget) |
| encoder: code errors over 56 codes | 0 | 0 | 0 | 0 | 0 | 0 |
| encoder: worst time to a valid code (ps) | 53.3 | 47.3 | 37.3 | 46.0 | 38.8 | |
| encoder: lowest tail (V) | 0.601 | 0.418 | 0.632 | 0.585 | 0.696 | at least 0.4 |
| flash_adc: code errors over 16 codes | 0 | 0 | 0 | 0 | 0 | 0 |
| flash_adc: tap delay spread (ps) | 2.34 | 1.09 | 2.32 | 2.02 | 1.32 | 1.5 (plan) |
| flash_adc: worst clocked threshold error of those measured (mV) | 2.06 | 1.70 | 2.57 | 2.09 | 2.41 | at most 8 |
| flash_adc: clocked thresholds not measured | th_6, th_7 | th_6, th_7 | th_7 | th_1, th_5, th_6, th_7 | none | |
| flash_adc: largest hysteresis (mV) | 2.26 | 1.78 | 1.35 | 1.76 | 0.86 | |
| flash_adc: ladder sink Vce, lowest and highest (V) | 1.13, 1.30 | 1.10, 1.27 | 1.12, 1.29 | 1.12, 1.29 | 1.34, 1.52 | at most 1.6 |
| flash_adc: supply current (mA) | 32.5 | 32.1 | 39.9 | 39.7 | 36.9 | |
| adc bench: worst threshold error at the follower input (mV) | 5.39 | 4.73 | 4.04 | 6.22 | 2.19 | at most 8 |
| adc bench: highest Vce, operating point and threshold visits (V) | 1.411 | 1.478 | 1.444 | 1.402 | 1.602 | at most 1.6 |
| adc bench: ±1 mV samples after ±200 mV with the previous sign | 14 of 14 | 14 of 14 | 10 of 14 | 14 of 14 | 14 of 14 | none |

No block stopped working at a crossing. One headroom rule broke in these runs: in the adc bench with fast transistors and slow passives the bias block's vbn helper reached 1.602 V of Vce over the threshold visits, against the kit's 1.6 V, and 1.591 V at the fast corner. Its collector resistor then went from 150 to 400 ohm with a one-Vbe clamp across it, and the adc bench read the helper at 1.463 V at fast and 1.473 V with fast transistors and slow passives (commit be182c5, schematic front end, bias note). The other close margins are the comparator's latch tails at 0.406 V at cold in the comparator's own deck (in the lane they sit on a re-biased spine, at 0.480 V at cold), and the divider's internal clock pair at 0.267 V with slow transistors and fast passives, against 0.290 V at typical. The divider still divides there with 0.319 V at its output. The comparator's input capacitance is over its 50 fF budget at every corner. The flash ADC deck (`make crossed DECKS=flash_adc`, about 15 CPU minutes a run) decided all 16 codes right at every crossing, but its clocked staircases reach only 5 mV either side of nominal, and where a comparator's clocked threshold lies further out the deck stops measuring it, so the thresholds listed as not measured have no figure there and the deck's run counts as failed. The adc bench measured all seven at every crossing, with the worst error 6.22 mV with slow transistors and fast passives. Its memory test fails at every crossing, as at the corners (design review L2). The flash ADC deck's tap delay spread is over the plan's 1.5 ps at three crossings.

## Not yet covered

The lane closes without error at all four corners on the extracted front end, decided by the RTL, but its inner eye at slow misses the 75 mV row, and the model's BER estimate and the AMI agreement miss at slow with it. The rows and parts that are not met or not built are listed, each with its reason, in `signoff/pending`. Among them are energy, the inner eye and BER at slow, threshold mismatch, the comparator's memory of the previous sample, the Gray capture, the deserialiser below the first 1:2, the logic's flow and size, the lane's CPU budget and the front end's input-capacitance deck at fast.
