# Design failures

Each failure met while building the lane, with its cause and the fix taken.

## Channel

- **DC path to ground.** The first fit of ch14 put the DC loss in a flat bridged-T attenuator, whose 843 ohm shunt arm gave each line about 900 ohm to ground and would have pulled the receiver's common mode by about 40 mV. The line's DC resistance is now a plain series resistor and the sections are fitted around it.
- **Delay bound hit.** The fit's delay correction was bounded at ±50 ps and hit the bound, because the lowpass sections add about 50 ps of group delay, so the loss error at 8 GHz reached 0.35 dB. The bound is now ±400 ps with ten sections (0.08 dB).
- **Extreme section values.** The fit drove zeros to 1000 times their poles and gave 10 to 20 kohm and sub-ohm resistors. A section whose zero lies more than 100 times above its pole is written as a plain LC lowpass.

## Back end

- **Subset biased the late coefficients.** Taking the first K transitions of a quarter means that the first late candidate after a run without transitions always has d[n-1] = d[n], which pulled the late coefficient to about -6 mV on the ideal triangle. The subset is now chosen by bit position (n a multiple of the stride), independent of the data.
- **Bits at the word end needed the next word.** With bits centred at PHI + 1/2 + n for n = 0..127, bit 127 needs samples 256 and 257. Bits are numbered n = -1..126 (and -2 when a slip adds a bit), and the back end keeps the previous word's last three samples.

## Bias and front end

- **Bandgap temperature coefficient.** With the core run at 1.2 V the bandgap drifted +490 ppm/K, because Vbe here falls only about 1.1 mV/K. The core runs at its zero-TC point of 1.04 V and an rppd divider lifts it to 1.2 V (10 ppm/K).
- **Replica tail over 1.6 V.** With the beta helper directly on its collector the replica tail sat at 1.67 V Vce. A diode-connected level shift in series brings it to 0.8 V.
- **vbn helper over 1.6 V at fast.** With its collector on vcc the vbn helper exceeded 1.6 V at fast. A 150 ohm rppd collector resistor brings it to 1.57 V. A larger resistor gave more margin but made the cold front-end transient crawl.
- **Follower tails over 1.6 V at fast.** With the real flash ADC on its outputs, the front end's follower tails sat at 1.587 V of Vce at fast in the adc bench's operating point and reached 1.641 V over its threshold visits, because each tail's collector is the follower output itself. A 125 ohm rppd between each follower output and its tail collectors takes them to 1.23 V at the operating point and at most 1.35 V over the visits at fast, and the lane at slow and fast, before the re-biased spine, kept 0 errors with inner eyes of 95.11 and 151.82 mV.
- **Loads on vbg moved every tail.** Current drawn from vbg added to the current copied into the replica, so 20 uA on vbg shifted every tail by 8%. vbg has its own two-stage buffer.
- **vbg buffer rang.** Its first cut had 34 degrees of phase margin, because the 1 kohm nulling resistor was below 1/gm of the output device and left a right-half-plane zero near 31 MHz. With 4 kohm and a wider mirror the margin is at least 77 degrees.
- **Channel return on ground.** In the front-end bench an earlier channel's shunt branches pulled the pad common mode about 100 mV below VTERM, and the CTLE reached 1.63 V Vce at fast. The bench driver runs at VTERM (0.76 vcc) and the channel in use has no DC path to its return.
- **vbn helper over 1.6 V with one ADC on vbn.** Behind 150 ohm the vbn helper read 1.592 V of Vce at fast and 1.603 V with fast transistors and slow passives when only one ADC's tails hung on vbn, because its collector drop then carried little more than its own 0.5 mA pull-down. A 400 ohm collector resistor keeps it at 1.48 V or less at every corner and crossing.
- **Lane operating point lost with a larger helper resistor.** With the vbn helper behind 400 ohm, KLU found no operating point for the lane at cold (gmin and source stepping failed, singular-matrix warnings throughout), while the same deck with 150 ohm converged in 49 CPU s. A diode-connected npn13G2 across the resistor bounds the drop to one Vbe. With it the lane bench's operating point at cold converged under KLU, and copies of its operating-point deck moved to the typical, slow and fast models and supplies (run by hand, not kept) converged too.

## Comparator and flash ADC

- **Ladder current followed two resistor kinds.** Ladder current taken from vbn units follows rppd while the taps are rsil, so the outer thresholds moved 11 mV at cold and fast. The ladder current now comes from a vbg over rsil loop, within 1.3 mV at every corner.
- **Ratio lost between resistor shapes.** The kit's corners scale sheet resistance but not contacts, so segments and reference of different shapes lost their ratio by about 3%. Every rsil is built from one 100 ohm unit.
- **Error amplifier starved.** The top PMOS needed 1.6 V of Vsg, which left the error amplifier 0.38 V of Vce. PMOS W/L was raised to 80.
- **Tap delay spread.** The spread was 7 ps (6RC with 66 fF a pin), then 5.2 ps with the PMOS drain on tap 0. rsil equalisers in series with the inner taps and a series resistor at the top source give 1.37 ps.
- **Codes lost after full-scale steps.** 0.5 pF of PMOS drain behind 250 ohm took current from the ladder for about two samples after each full-scale step, and 3 of 16 codes failed. A short-channel PMOS (L = 0.5 um) behind 160 ohm fails none.
- **Mirror ratio.** With unequal Vsd the PMOS mirror ratio was off by about 2%. Drain resistors equalise it.
- **Comparator latch tails at cold.** With the comparators' clock taken straight from the ADC clock drivers (about vcc - 1.07 V at cold), every latch tail sat at 0.340 V at the clock crossing. The spine is AC-coupled at the ADC's clock pins and re-biased near 0.6 vcc, which gives 0.480 V.
- **Faster master in the lane.** A master at 1.5 mA into 100 ohm (six tail units), with neutralising junctions on its track pair and one neutralised slave track unit a side, decided every small sample of the comparator memory testbench right at all four corners (0 of 12 wrong, against 10, 12, 12 and 4 of 12 for the product's comparator at typical, slow, cold and fast). In the adc bench on nominal devices it gave 12, 14, 14 and 0 of 14 memory errors at typical, slow, cold and fast, 0.38, 2.44, 0.77 and 0.58 mV of hysteresis, 3.79, 5.24, 3.97 and 3.97 mV of threshold error, and a lowest latch tail of 0.326 V at cold (0.340 V before). In the lane at slow its operating point converged with KLU, but the bench stopped before any bit was compared: bit 0 of ADC 0 read -57.9 mV at 2112.08 ps, under half the 300 mV swing. The bench reads codes from four periods before the first counted sample, while the line is still idle at exactly 0 V. There the centre comparator, with nominal devices and no memory left, sat exactly balanced (its master at 0.0 mV at every clock edge, rerun to 3 ns with the comparator nodes saved) and resolved only about 63 ps after each edge, at the falling edge. The product's comparator passes the same lead-in. The lane's operating point also failed with KLU at typical (the run was stopped after 14 minutes in the sparse solver), and a deck of the lane's operating point alone failed with KLU at cold and fast too. With eight tail units (2 mA) the adc bench's static pass could not solve its operating point at slow with any solver. The product keeps its comparator.
- **Memory test on the ladder taps.** In the adc bench's memory test at typical the tap difference at every comparator carried the previous sample's sign at the clock crossing in all 14 small samples (3.1 to 16.6 mV), with the product's comparator, with the faster master and with linear capacitors in place of the comparators. The follower input that the bench reads is still moving by 1.7 to 3 mV/ps 10 ps ahead of the edge, and the end taps lag the follower after a 350 mV swing. The test cannot pass through the comparator alone, and neither the bench nor the front end was changed.
- **Flash ADC testbench without an operating point.** With the spine AC-coupled, the clocked testbench's transient has every comparator latch balanced at its operating point, and at typical and cold gmin and source stepping failed with the default solver and with KLU and the bandgap start. Its codes and clocked thresholds are not measured on the re-biased spine. Not fixed.
- **Error amplifier's diode side near saturation.** With its PMOS mirror at w=4u l=2u the diode-side HBT of the ladder reference's error amplifier kept only 0.33 V of Vce at slow and 0.23 V with slow transistors and fast passives, because the mirror's Vsg grows there while the emitters follow vbg. The mirror at w=8u l=1u (same gate area) gives 0.73 V or more at every corner and crossing. With that mirror the adc bench's first operating point at slow (zero drive, every master in track) failed under KLU, on the default stepping and from the bandgap start, and the sparse solver had not finished after ten minutes in the clean-clone run on commit 21d01ab, while the old mirror with the repaired bias block solved it under KLU at once. The mirror went back to w=4u l=2u.
- **adc bench read its own history as threshold error.** With nominal devices at typical the static pass's 1.5 ns ramps put th_7 at 152.80 mV and the clocked run at 153.38 mV (`signoff sim signoff/kresta.toml adc --corner typical --samples 0` at commit c11942e, schematic), against 151.32 mV from DC operating points. The ramp's up and down crossings come at different times after the turnaround, and each preamp pair's self-heating keeps about 2 mV of the previous input with a time constant of about 12 ns, so neither the mean of the crossings nor a level held for a few hundred picoseconds reaches the DC value. The thresholds now come from DC operating points of the whole bench.
- **Operating points near a threshold with balanced latches.** An operating point of the adc bench at th_7's level failed under KLU with one gmin and one source step while the AC-coupled spine left every latch clock balanced, and a DC sweep fell back to gmin stepping at every point. With the track levels forced on the spine through 10 ohm, each operating point converges, in about 1.5 CPU s with the zero-drive point as its start.
- **Second memory sample at the first one's drive.** Held at the first small sample's drive, the second small sample sat 5 to 80 mV from the threshold at its taps once the front end's boost had decayed, so the memory fit read nonsense. It now has its own aim of ±3 mV at the taps, and the two drives are corrected together, because the second tap also carries the first one's change.
- **Memory fit stopped the bench at slow.** A comparator whose fitted master gain came out negative raised an error and stopped the whole bench, thresholds included. Such a comparator's memory is now left unresolved and counted in `memory_unresolved`.
- **First operating point of a round in two mismatch samples.** In samples 6 and 7 of the 16 at typical the first operating point of the static pass's first round, at th_1's level, failed under KLU with the bias block's xqa1 named, with and without the start from the zero-drive point, while every later point of the same deck converged. The sparse solver then takes the whole round, which costs about 400 CPU s more. Not fixed.
- **No operating point at cold on the present layout.** After the front end's layout of commit aaaaadf was merged, the adc bench's first operating point (zero drive, every master held in track) failed at cold under KLU with one gmin and one source step, under KLU with the default stepping and on the sparse solver, each with the bias block's xqa1 named, so the bench stopped before any threshold. Typical, slow and fast ran on the same layout, and cold ran on the earlier layout. Not fixed.

## Encoder and demultiplexer

- **demux tail at cold.** With Nx=1 clock pairs the tails fell to 0.378 V at each clock crossing, because the shared emitter drops about 0.13 V while both sides conduct. Clock pairs of Nx=3 give 0.431 V at cold.
- **demux tail at cold in the lane.** In the lane the first 1:2 takes its clock from the retimer's output followers, 1.318 V at cold, which leaves these tails about 55 mV lower than in the block's bench. Once the comparator spine was re-biased, these tails were the lowest in the lane at 0.377 V. demux_cml now AC-couples its clock and re-biases it at 0.6 vcc, which gives 0.472 V.
- **Encoder slow at 105 C.** With every gate at 0.5 mA the slow corner took 67.3 ps to a valid code, because the 600 ohm outputs drive about 30 fF. b1 and b0 at 0.75 mA with 400 ohm loads bring it to 53.3 ps.
- **Lower device straight into a load.** In the encoder's AND and OR gates and the b2 buffer it would see about 1.7 V Vce at fast. Cascodes with their base on vcc fix it.

## Clocks

- **Re-bias reference over 1.6 V.** The first clock-input re-bias reference was a tail unit under a resistor from vcc, which sat at 1.80 V Vce at typical. It is now an rppd divider, and the highest Vce in the clock blocks is 1.43 to 1.48 V.
- **Clock swing under 0.3 V.** The first clock_buffer swing was 0.294 V at typical and 0.275 V at fast. The load resistance was raised by 11%, which gives 0.344 to 0.348 V.
- **I/Q skew from the divider load.** The divider loads only the I input buffer, which made I 1.37 ps slower than Q. A dummy divider on Q brings the skew to 0.11 ps, and the lane carries it.
- **Lower-level clock too low for a tail at cold.** A clock pair fed directly from the lower CML level (1.30 V at cold) leaves its tail about 0.31 V. The clock blocks couple their clock input through a MIM capacitor and re-bias it inside.

## Lane bench

- **Offset on the coupling capacitors at start.** The clock inputs are AC-coupled (tau about 0.6 ns), so a transient that starts from an operating point with the clock at full differential carries an offset on the coupling capacitors at first. The first counted sample lies after the flight time, more than 2.3 ns in, where the offset has decayed to about 2%. A start at a clock crossing, tried first to avoid the offset, left every latch balanced at t = 0 (next notes).
- **Operating point solved four times.** The full lane's operating point takes 5 to 14 minutes with the default sparse solver, and each deck (ac, clock delay, transient) solved it again. The ac analysis now runs alone with KLU and keepopinfo, which keeps its operating point for the headroom listing, and the sparse solver is run where KLU fails. The transient solves its own operating point with KLU and no nodeset, because a nodeset on every HBT terminal slows each later solve. A nodeset from the ac run's operating point is the transient's fallback.
- **Transient start at a clock crossing.** With the clocks crossing zero at t = 0 every latch clock pair started balanced, and at the slow corner the transient's own operating point did not converge from the nodeset in over 7 minutes. The transients now start with I fully high and Q low, the state that the operating point solves, and the AC-coupled clock inputs lose the resulting offset (tau about 0.6 ns) well before the first counted sample.
- **Behavioural comparator undecided at idle.** With the line idle at exactly 0 V differential, the behavioural middle comparator sat inside its digital bridge's undecided band and gave an unknown code. The stand-in carries a 1 mV offset, as a real comparator would, and its band is 1 nV wide.
- **Replica subcircuit missing from the sign-off netlist.** The netlist that sign-off writes holds only each listed cell's own subcircuit, so a second subcircuit placed in demux_cml.sp was dropped and the lane stopped on an unknown subcircuit. The replica input stage (demux_cml_input) has its own file, which the lane includes beside rx_lane.
- **Threshold sweep stalled.** A dc sweep of the front end and four flash ADCs fell back to gmin stepping at every step, because each slave latch holds with no input and sits near its metastable point. The thresholds come from a slow ramp up and back instead (60 ns each way), and the mean of the two crossings cancels the ramp's lag.
- **Threshold deck failed with KLU on the merged netlist.** With the source at full differential at t = 0 the deck's operating point failed under KLU, and the sparse solver took minutes. The ramp now starts from zero differential, where KLU converges in seconds.
- **No track state in the operating point.** The clock inputs are AC-coupled, so the static clocks of the lane's operating point leave each comparator clock pair balanced (1.455 V on both pins at typical). The threshold deck takes its clock levels from the clock delay run instead.
- **Threshold deck stopped at some corners.** The threshold deck's transient stops with a time step too small at one corner or another, depending on its start and integration method. With gear and the clocks apart from t = 0 it runs at typical and slow, while at cold its operating point needs minutes of gmin stepping. With the trapezoidal method it stops at the ramp's first corner at slow, and started from the clocks' rest level it stops within 60 ps at typical and slow but runs at cold. The cause was not found. The deck tries the start that runs at typical and slow first and the one that runs at cold next, each with a time limit, then a nodeset and the sparse solver.

- **Lane bench stopped after its decision.** Two leftover lines printed the capture margins under keys that the decision no longer returns, so the bench raised KeyError before it saved its result. They were removed, and the margins print once under their present names.

- **Threshold deck with the re-biased spine.** The spine's coupling keeps the static clock levels off the comparators. The threshold deck now forces its track levels on the spine nodes through 50 ohm as well as on the clock pins, and at cold it ran at its first try (46 CPU s) and gave th_1 and th_7 of -151.9 and 151.6 mV, as the earlier design did.
- **KLU operating point with the demultiplexer re-bias.** With demux_cml's clock AC-coupled, the lane's operating point failed under KLU at cold (gmin and source stepping) in the ac deck and in the transient, while the comparator spine alone had converged. The sparse solver solved the ac deck in 110 CPU s. In operating-point runs of the transient deck, KLU converged at all four corners once each first 1:2's ref, clkp and clkn started at 0.6 vcc, and failed at cold with ref alone. Every lane deck now starts these nodes there, as it starts the bandgap core.
- **Fallback decks included themselves.** The transient's fallback runs included the operating point's nodeset from lane_nodeset.sp, the file to which the first fallback run also writes its own deck. Each fallback deck then included itself, and ngspice stopped on a segmentation fault with an empty log. The nodeset file now has a name that no run takes (op_nodeset.inc).
- **Every npn13G2 operating point starts on NaN.** Even a single npn13G2 on a resistor prints that the self-heating temperature limiter received NaN in its first iteration and needs gmin stepping. KLU has no absolute pivot tolerance, and on the lane its gmin stepping fails at some corners and not at others, on small changes of the netlist. The bias block alone fails under KLU at slow, and small changes to it (the vbg buffer, the vbn loop or the start-up taken out, a 10 Gohm shunt on every node) each let it converge, so no single part is at fault. Every deck that holds the bias block now starts the bandgap core near its working state (ref, core and the start-up node), and the sparse solver stays the fallback.
- **Breakpoint-free drivers.** Each corner of a PWL driver is a breakpoint, after which ngspice cuts the next step to a tenth of the last one (0.2 ps), and the lane's 1,524 corners, four fifths of them the clocks', made about a third of the transient's 14,393 timepoints at typical. Written as B sources with the same corners, which set no breakpoints, the data and clock drivers took a run at typical to 9,543 timepoints and 43,975 iterations against 57,056, with every code of the four ADCs unchanged. At fast the comparator clock edges moved by 0.12 to 0.20 ps, and two crossing samples of ADC 3 read 3 for 4 and 4 for 3, so they lie at its 0 mV threshold. The decided bits stayed error-free, but the decision values of 66 of the 256 decided bits changed and the inner eye moved from 128.32 to 154.70 mV. The eye at fast therefore hangs on samples at a threshold, which may be what moved it from 151.3 to 128.2 mV with the re-biased spine; that was not checked. The first B form also stopped the clock delay deck with a time step too small 1 ps before its end, on a closing point that repeated the clock's last corner, where the B source's slope is NaN. With only the data driver free of them, a fast run took 13,432 timepoints and 66,957 iterations against 14,347 and 70,575, with every code of the four ADCs and the inner eye unchanged, but the other corners were not run, so the drivers keep their breakpoints.
- **Inner eye at slow on the extracted front end.** With the drawn front end the lane at slow kept 0 errors over 240 bits but gave an inner eye of 20.13 mV against the 75 mV row, and the AMI model on the same response 70.26 mV. The extraction puts 119.2 and 124.7 fF of wiring on the CTLE outputs ctlp and ctln (64.2 and 60.8 fF to vss, 36.1 fF between them), where the schematic carried a 15 fF estimate a side. From pad to ADC 0 the front end at slow then loses 1.97 dB at 4 GHz and 6.46 dB at 8 GHz, against 0.81 and 3.11 dB on the schematic, so its main cursor falls from 126.8 to 112.9 mV and its first post-cursor rises from 38.8 to 47.0 mV. It is not mended: the CTLE output routing, or the load resistors and peaking that assume 15 fF, must change.

## Logic

- **30 dB channel read as silence.** With the front end of the 14 dB case, the 30 dB pulse peaks at 41 mV and S_AVE settles near 1.9 units, under the 2-unit floor of ACQUIRE, so the sequencer reported NO_SIGNAL where the case needs ADAPT_FAIL. The case now raises the front end's gain until the pulse peaks at 135 mV, as the 14 dB one does, so only the pulse's shape keeps it from adapting. It then ends in ADAPT_FAIL on the eye measure.
- **Swapped hypotheses unseen on the open eye.** With the DFE's two hypotheses swapped, the ±200 ppm closed loops on the 14 dB channel still matched the model on every word, so d+ and d- agreed on every bit there: the eye is open by more than the DFE level. The 30 dB, idle, -50 ppm, loss-of-signal and nearer-coefficient cases catch the fault.
- **Phase ramp steps.** A first check held each quarter's phase step on the 0.1 UI ramp to 2 to 5 of 1/128 UI, but steps of 1 and 6 occur, because the slope is the difference of two word means that move in steps of about 1/6 UI (the held-phase miss of the back end). The check now bounds the mean step (2.9 to 3.5) and every step (1 to 6).
- **Variable part-selects in synthesis.** Samples were first selected as `in_codes[3 * index +: 3]` with an index that held the quarter's sample offset, which Yosys builds as a shifter across all 777 bits for each of 264 selects. The first count used 19.6 GB before it was stopped. Each select is now a three-way choice between constant part-selects, and the packed decision bus a choice among nine constant shifts.
- **Size over the budget.** The word-wide steps come to about 158,000 generic cells against 25,000 (see the logic note). Single products for u and the DFE level cut kr_dfe from 68,000 to 50,000 cells. In kr_phase the crossing terms and sums, now balanced trees, take most of the cells: leaving out both CORDICs saves only about 12,000 of 81,000. This stays open on the pending list.

## Model

- **Presets inside the band.** The first presets sat 1.5 LSB from h1 at each bin's phase, but the early coefficients adapt only on transitions and settle near h1 - h0 + D instead, so one preset started 1.3 mV from its final value and timed nothing. The expected early coefficient now includes that term (within 5 mV of the finals at typical), and a preset that starts within 1 LSB of the common final fails the run.
- **Noise operating point.** With the front end and all four ADCs the default solver needed over four minutes for the `.noise` operating point. ADC 0 alone gives the same noise within 0.5%. A nodeset from the KLU operating point cut typical to 14 s but sent slow into 600 s of gmin stepping, so the noise deck runs without one.
- **Long-run cost.** Summing the 76 UI pulse for every sample took about 5 CPU s for a 240 us run at typical, 80 s for the sixteen convergence runs. Because PRBS7 repeats every 127 bits, one period of the noiseless wave is summed once and read by interpolation, which with a faster seeded Gaussian brings a run to about 3 s.
- **AMI eye above the link model's.** On the same pulse the model's eye first read 194.4 mV against the link model's 173.3 mV. Each bit's wave points began with its own first point, so every edge sat half a wave step (about 1 ps) late. A boundary point now takes the mean of its two bits, which centres the edge, and both eyes read 173.3 mV.
- **Pad response at DC.** The channel impulse first took the real part of the 80 MHz point as DC, which is 0.15 rather than 0.45 on ch14, because the line's 2.4 ns flight time turns the phase by 70 degrees there. The lowest point's magnitude is used instead.
- **Model bench decks at cold with the re-biased spine.** Holding each spine in track through 50 ohm, as the clock pins are, left two of the bench's operating points failing at cold, on its merged netlist, while typical ran with the figures of the earlier design. The front-end noise deck (default solver, one ADC) converged once the clock pins and spines started at their held levels. The one-ADC threshold deck failed with that start too, with the bandgap start added and under KLU, and converged with the spine held through 10 ohm, at all four corners, with the thresholds of the earlier design to 0.01 mV.

- **Noise operating point at cold with the re-biased spine.** With the follower tails behind their collector resistors and the ADC spines re-biased, the model bench's noise deck found no operating point at cold on the default solver (gmin, source and transient stepping failed), so the clean-clone run's model bench gave no value there and the ctle_cap_unit_slip fault could catch nothing. A 1 Tohm shunt on every node (`option rshunt=1e12`) finds it, and the referred noise moved by at most 0.001 mV at the four corners.

- **Samples lost at a call boundary.** A sample that did not fit in one `AMI_GetWave` call had its random jitter drawn again in the next call, and the model kept only the last point of the earlier wave, so a sample that reached two points back read 0 V (one bit error at decision 57,179 of 65,536 on ch14 at typical, 128 bits a call, design review M5). Each sample's jitter is now drawn once, and every comparator's wave keeps its last 8 UI across calls. On the test corner of `tests/test_ami.py` (4 mV of noise, 2 ps of jitter) the earlier library gave 82, 2 and 1 decisions of the other sign with calls of 1, 37 and 128 bits against one call, and the present library none.
- **Caller's wave overwritten.** `AMI_GetWave` writes its output over its input, and `Model.get_wave` passed it views of the caller's array, so a second run on the same wave ran on the first run's decision values. Each call now gets a copy.
- **AMI eye that moved with the frequency offset.** `make ami-eye` read its eye from zero coefficients after 1,024 bits, while the coefficients still adapted, and the `.ami` defaults gave a decision latency of 1 against the logic's 2 (design review M9). On the test corner the eye read 50.2 to 72.7 mV over ±50 and ±200 ppm that way. The eye is now read from the finals of a 240 us run of the model at the same offset, over at least one UI of phase drift, and reads 67.3 to 71.6 mV there. The `.ami` latency is 2.
- **Convergence at -50 ppm with the extracted front end.** With the extracted front end the model bench at typical (`signoff sim signoff/kresta.toml model --corner typical`, commit 51b0922) failed `convergence`: from the preset 75 mV above the expected coefficients at -50 ppm, bins 3 and 7 ran to about 133 and 50 mV and stayed there with about 54,000 errors in the last 5,000 words, while the run from below and a run from zero settled near 35 and 6 mV without errors (seeds 3, 11 and 21 alike). Rerun on the bench's own measurements by a script that is not kept, the pair failed the same way with the comparator filters left out and with a decision latency of 1. So the cause is the drawn front end's pulse meeting a wrong equilibrium of the adaptation: the lane bench's pulse at the ADC input has a main cursor of 121.1 mV and a first post-cursor of 36.6 mV with the extraction (typical, 51b0922) against 134.1 and 26.0 mV with the schematic (typical, c44ab0e). It is not mended, and the row is on the pending list.
- **Schematic fault with a drawn front end.** Once the front end has its layout key, every bench simulates its extraction, so `ctle_cap_unit_slip`, a slip in `spice/rx_frontend.sp`, reaches no bench and cannot move `spec:ber`. Its patch also no longer applied, because the wire estimates beside the capacitor were gone, and was remade for the present schematic. Moving the slip into the layout script or into a block that stays schematic is not done, and the fault is on the pending list.
- **AMI eye one decision level below the lane's at typical.** The model's eye of 82.37 mV against the lane's 105.77 mV (22.13%, schematic) came from one zero whose second sample, on ADC 2, lay 0.009 mV above ADC 2's static threshold t3 and was quantised a code high. The thresholds were not the cause. The model sampled the follower output at the clock edge, while each comparator samples its own ladder tap, which lags the follower by 5 to 9 ps, and does so 14.9 ps before the edge, so the lane decided 0.72 of a sample away from the model. The model now filters each comparator's tap and samples it at the aperture that the clock delay deck measures. On the same schematic run the figure became 33.2% (140.89 mV), because the highest zero now falls 0.016 of a sample from the lane's across a phase-bin edge, and the lane's own lowest one comes from ADC 0's t5 comparator deciding low 7.5 mV above its tap's zero. With the extracted front end it reads 4.03% at typical and misses at slow, cold and fast (model note, Agreement with the lane). The sample figures were read from a run's saved taps by a script that is not kept.
- **Model bench at slow and cold with the extracted front end.** At slow the bench (commit 5fa93a5) gave a BER estimate of 4.91e-6 with 5 errors counted at +200 ppm, because the ladder taps lose 2.10 dB (outer) and 1.22 dB (centre) against the ADC input at 8 GHz there and the model now decides on them. Without the comparator filters the same measurements gave 3.9e-38 (a script that is not kept). At cold the bench's noise deck found no operating point with the extracted front end, every node NaN despite the 1 Tohm shunts, so the bench gave no figure. Neither is mended, and both are on the pending list.

## Front-end layout

- **Facing rows shorted inp to inn.** The two CTLE rows share the base buses between them, and each unit's base strap first ran down the unit's centre line. Where a column held a p unit in one row and an n unit in the other, the two Metal1 straps overlapped between the buses, so LVS reported inp and inn shorted. The straps now sit 0.45 um off centre, on opposite sides in the two rows.
- **CTLE tails left open.** The degp track first began at its series resistor, 37 um left of the axis, and the degn track ended 37 um right of it, so the interleaved tail units beyond those points were on no net and LVS found degp and degn split. Both tracks now span the whole row.
- **CTLE collectors far over their estimate.** In the first floor plan every follower row had its own ctlp and ctln buses, side by side at 0.8 um, and the CTLE collectors came down trunks at the block's sides. The extraction put 120 fF on ctlp (19.9 fF of it to ctln) against the 15 fF estimate. The model bench at typical then read a main cursor of 121.9 mV against 136.9 mV on the schematic, and its adaptation at -50 ppm did not converge (240 us), while the lane at typical still had no errors and a 96.53 mV inner eye. The follower rows now face each other in pairs across shared buses 3 um apart, the trunks run beside the CTLE pair, and the CTLE rows keep ctlp and ctln on their outermost tracks. ctlp carries 74.9 fF (6.85 fF to ctln), and the model bench reads 130.2 mV and converges in 0.55 us.
- **adc bench samples without an operating point.** With the extracted front end, three of the adc bench's 16 mismatch samples at typical (1, 4 and 5) found no operating point in the static pass, where both logs end on a time step too small at the initial time point, naming the bias block's xqa1. The nominal run and the other 13 samples ran, and on the schematic all 16 had run in the last clean-clone run. The cause was not isolated and the bench is unchanged.
- **Lane eye with the extracted front end.** With the extracted front end in place of the schematic, the lane bench (commit 51b0922, slow on 8ce761b with the same code) gave inner eyes of 96.53, 20.13, 57.01 and 80.31 mV at typical, slow, cold and fast, all without errors over 240 bits, against 105.77 and 96.76 mV at typical and slow on the schematic (c44ab0e). Slow is far under the 75 mV row. The pulse at ADC 0's input fell from 134.1 to 121.1 mV of main cursor at typical and its first post-cursor rose from 26.0 to 36.6 mV. The cause was not studied.
- **Input capacitance deck at fast with the helper clamp.** After the vbn helper's clamp went into the bias block (commit b89b00a), the front end's own input-capacitance deck (`benches/cin.sp`, bias block, front end and four flash ADCs held in track) found no operating point at fast under KLU, naming the bandgap core's xqa1 (`signoff run signoff/rx_frontend.toml` on commit d8a1639). Typical, slow and cold still solve. More nodesets on the bias block and a 1 Tohm shunt on every node failed the same way, and the default solver did not finish in 10 minutes. The rl bench measured the same input at fast (cin_ff 47.77 fF there, commit 730ae8d), because it joins identical parallel branches and exact duplicates first. The input-capacitance bench is now a script (`benches/cin.py`) that builds the rl bench's deck with the same joining and measures each side, and it solves at every corner: 52.90, 54.76, 53.85 and 50.98 fF at typical, slow, cold and fast (`signoff sim signoff/rx_frontend.toml cin`, extracted, commit after 5cfba3f).
- **Collector tracks over their units.** A third drawing (branch h/ctlcap, commit 7a70d63) ran ctlp over its own CTLE units and the collector trunks on narrow Metal5, which took ctlp and ctln to 56.82 and 57.77 fF. Magic charges about 27 to 40 aF per micrometre of wire edge on every metal, so the upper layers alone gain little. The lane at slow then stopped on a late ADC 2 bit (99.7 ps after its clock edge against a median of 38.6 ps), and its saved waveforms read about 69 mV of inner eye, still under 75 mV. It is not in the product.

## Work not in the lane yet

These failures were met on work that was built and run this round but is not in the lane, for the reasons given. Both designs are recorded in the history by a merge that keeps the lane's design ("Record the retimed encoder with the averaged comparator, ..."), whose second and third parents hold them.

- **Retimed encoder in the lane, second try.** The encoder with two Gray flip-flops takes its flip-flop clock AC-coupled and re-biased inside, so at DC each flip-flop latch sits with its clock pair balanced. With the averaged comparator beside it, the lane's operating point converged under KLU at typical and fast once the bandgap was started near its working state, but failed at slow and cold, where the sparse solver had not finished after 12 CPU minutes. The typical run (`signoff sim signoff/kresta.toml lane --corner typical`, schematic) gave 0 errors over 240 bits, an inner eye of 102.07 mV, 45.2 ps of capture setup and 64.7 ps of hold, and an AMI eye error of 18.18%, but it took 1,762 CPU s, 1,604 of them in the transient, because the flip-flops and their four clock branches add 568 npn13G2 after joining (1,262 to 1,830). It stays out of the lane until the operating point and the cost are both solved.
- **Bleed resistors across the clock couplings.** Resistors across the coupling capacitors of the comparator spine and the encoder's flip-flop clock, passing 15% of the clock's DC level, were tried to give a stopped clock a steered state. Every clock in the lane is AC-coupled at its clock buffer's input as well, so they steered nothing in the lane's operating point, and they were taken out.
- **Averaged comparator at slow.** The averaged comparator, dummy preamps and re-biased spine with the first-cut encoder and 8-unit followers converged under KLU at all four corners. At typical the lane gave 0 errors over 240 bits, a 103.00 mV inner eye, 29.2 ps of capture setup and an AMI eye error of 18.41% in 1,186 CPU s. At slow it gave 0 errors but an inner eye of 68.17 mV against the 75 mV limit, while the AMI model on the same thresholds read 108.79 mV (59.58% apart), and the lowest tail at cold was 0.377 V in ADC 0's first 1:2 (xd0). The comparator's memory of the previous sample (review L2) and its clocked offsets at slow (up to 6.2 mV of hysteresis in the adc bench) are the likely cause and were not isolated. The spine is not: with the present comparator on the same spine the lane gave 96.82 mV at slow. The present comparator keeps the lane's rows met, so the averaged one stays out.
- **Threshold deck with the re-biased spine.** The AC-coupled spine leaves every comparator's clock pair balanced at DC whatever the static clocks are, so in the threshold deck every latch sat at its balance point, and the ramp stopped with a time step too small at slow and fast, with KLU and with the sparse solver. Starving the flash ADCs' tails (their bias pin at 0.6 V) let it run in 66 and 71 CPU s at slow and fast, but at cold its operating point still failed with every solver, with the pin at 0.6 V, at vbn less 0.15 V or 0.08 V, with a 0.1 to 10 Gohm shunt on every node, and from initial conditions out of the lane's operating point.
- **16-unit followers.** 16 follower units a side keep 6.7 dB of CTLE peaking at typical but only 4.5 dB at slow, and with them the lane's operating point failed under KLU at typical in the first runs. The followers keep 8 units.
- **Capture edge moved on estimates.** ADC 0's capture was first moved to Q's falling edge on estimates. The encoder deck then measured 70.0 ps of setup but only 34.1 ps of hold on Q's edge at slow, against 40.7 ps and 63.7 ps on I's falling edge, which was kept.
- **Late comparators that were not late.** A comparator repeats its last decision for inputs within 2 to 5 mV of its threshold after a 25 mV sample the other way, so a late-comparator case centred on zero was decided at the normal delay. The encoder deck finds the balance point for a fixed history first (+4.574 mV at slow) and sweeps around it.
- **Threshold mismatch over the limit.** With preamp averaging, dummy preamps and 16-unit followers, the staircase adc bench gave 6.19, 4.73, 8.55, 6.50 and 10.72 mV in samples 1 to 5 of 16 at typical. The bench with a static pass and five clocked samples a comparator, on the same design with the retimed encoder, gave 4.48, 5.76, 5.90, 8.53, 4.34, 5.45, no value (operating point failed), 5.19, 4.43, 9.39, 5.55, 13.46, 6.15, 9.95, 8.78 and 8.73 mV in samples 1 to 16, and 3.43, 4.45, 4.04 and 2.62 mV with nominal devices at typical, slow, cold and fast. The cause of the large samples was not isolated. The product's comparator (no averaging, eight preamp and follower units a side) gives 3.82 to 13.08 mV over the same 16 samples, three over 8 mV.
- **Encoder code-error rate not reached.** A capture deck at slow (one flash ADC with ADC 0's first 1:2, clocks from the bench because the lane's clock path gave no operating point there) stepped one comparator's input by decades about its balance point. The balance points sit 7 to 19 mV from the static thresholds at slow and moved 6 to 8 mV between the deck's calibration and second runs, because the filler samples before each test input moved with each case's correction, so t2, t4 and t6 saw no less than 1.1, 1.9 and 3.4 mV and every captured code was within 1 LSB. The rate stays 0 in the model. Moving only the test inputs and repeating until the smallest inputs straddle the balance point is the fix, not built. The deck was generated and its generator not kept, so it is not in the project.
- **adc bench cost.** The clocked staircase cost 5 to 6 CPU minutes a sample. A static pass on cut cells with five clocked samples a comparator brought a mismatch sample to 141 to 375 s, most near 280 s, because the cut cells draw their mismatch in another order, so a sample's windows were centred on nominal thresholds and often missed. The static pass now runs on the whole bench with the clocked run's netlist, so it draws the same mismatch, and duplicate units are merged in nominal runs. On the product's comparator a nominal run costs about 125 to 190 CPU s with the memory test and a mismatch sample about 130 s.
- **Static thresholds by dc sweep.** A dc sweep of the whole adc bench fell back to gmin stepping at every point and stopped after 35 points in 3 CPU minutes, as the threshold deck's sweep had. The static pass ramps the drive in a transient instead.
- **Static ramp stopped at slow and fast.** With a 10 ps step cap the static ramp stopped on a time step too small at slow and fast. A 5 ps cap runs at every corner, with 2 ps as a fallback.
- **Windows too narrow at slow.** At slow the comparator keeps so much of the previous sample that th_7's rising and falling crossings with 20 mV jumps lay 16 mV apart, and windows of ±6 mV and then ±10 mV moved by whole or half widths kept missing one side. A window that misses now moves by a quarter of its half width and grows by half, with four clocked runs at most.
- **Clocked operating point in one mismatch sample.** In sample 15 the clocked run's operating point failed under KLU with the bias block named, while the static pass's had converged, and the sparse solver took the sample to 663 CPU s. The clocked run now tries a start from the static pass's operating point on every transistor terminal before the sparse solver. With the re-biased spine that start carried sample 6's clocked run, whose static pass had needed the sparse solver. KLU's own operating point of the bench at cold with the spine failed until the spine's re-bias nodes were started near 0.62 vcc.
- **PRBS error count as a chain.** The PRBS checker counted a word's errors with a running sum over its 129 bits, which synthesis maps to a chain of 129 incrementers. Alone as top in the flow it took 30.44 ns before placement at the slow corner, 22.65 ns over the 8 ns clock. The count is now a balanced adder tree of the same function (6,000 random words gave the same lock, errors and bits as before in Icarus, and the logic bench printed failures = 0 with `signoff sim signoff/kresta.toml logic` on commit 340cce6), and the module maps to 1,556 kit cells instead of 2,254. It still misses 8 ns at slow by 2.26 ns alone as top, with 1.60 ns of input delay, because the tree's depth feeds the lock register in the same clock.

## Sign-off runs

- **Fault build raced the product's drawing.** In the clean-clone run on commit 51f8107 the fault ctle_cap_unit_slip stopped in its build (`make gds`), which is no catch. The kit's PCell library writes each preprocessed module to the temp folder under a fixed name and removes it after loading, so two drawings at once (the two layout faults' copies) removed each other's files. Four drawings started together reproduced it (one stopped on a missing `/tmp/via_stack_code_pre.py`). The layout script now points the library at a temp folder of its own, and four drawings at once all finish.
- **Fault preamp_side_nx2 not caught.** In the same run the adc bench at slow with the fault stopped after four rounds of its static pass with one threshold still off its points, so the row had no value there and the fault went uncaught. Clean runs had taken up to four rounds. The static pass now allows eight, and with the fault at slow it took five and read a threshold error of 27.63 mV (`signoff sim signoff/kresta.toml adc --corner slow --samples 0` on a patched copy, extracted).
- **adc bench mismatch sample 5 without a clocked operating point.** In the clean-clone run on commit db275e8 the adc bench's mismatch sample 5 at typical passed its static pass (5.65 mV), but its clocked run found no operating point with KLU, from the static pass's operating point on every transistor terminal, or with the sparse solver, each ending in a time step too small in the transient operating point. The same sample had run with the error amplifier's W/L 8 mirror (5.66 mV, commit 21d01ab), which was taken back. Not mended; the threshold mismatch row is pending and names it.
- **Fault aimed at a row that is not met.** With the BER row missed at slow on the extracted front end, sign-off cannot judge ctle_cap_unit_slip, whose row is spec:ber, and failed the run (clean-clone run on commit db275e8). The fault stands on the pending list until the BER row passes at slow.
- **Reduced logic taken back out of the product.** The reduced logic (linear-mean phase, per-quarter decision tables, one adapting bit a quarter, L = 7; branch h/logic, with the lane training on 2,400 link-model words) passed the logic bench with every word equal to the model, and in a clean-clone run on commit 3b14475, stopped after its lane, model and logic benches, the lane decided 240 bits without error at every corner with inner eyes of 113.31, 67.57, 92.86 and 138.84 mV and 1,037, 1,024, 1,225 and 1,273 CPU s at typical, slow, cold and fast. But the AMI agreement at fast read 49.62% and the model bench's BER estimate at cold 10^-3.29 (10^-2.01 at slow), where the product meets both, and the lane printed first-word phases that differ from the model's by up to 13 steps of 1/128 UI at slow. The AMI model in the lane's comparison and the model bench start without the priming words that the RTL gets, which is the likely cause and was not shown. The logic also counts about 50,000 cells against 30,000. The merge was reverted and the work stays on its branch until these are mended.

## Logic in its budget

- **Crossing terms added under a condition.** The first linear-mean kr_phase added each crossing's phase inside an `if`, so Yosys kept one adder a pair. With every pair and 6-bit tau the default ABC script had not finished after 14.5 CPU minutes, and with half the pairs and 4-bit tau it gave 18,230 cells. Written as masked terms in one sum, the terms form a single carry-save tree (14,462 cells for the same form).
- **Half the crossing pairs.** Taking crossings only from pairs m = 0 and 1 mod 4 moved the word mean by 20 to 40 of 1/1024 UI from the mean of all pairs, which doubled the slope noise. The logic bench (commit 1478430 with the report fix of bd2ec20) failed the phase ramp, with quarter steps from 0 to 8 against 1 to 6, and the -200 ppm lock, with coefficient steps of 2,266 and 3,046 against the step limit of 2,048 in a window. Every pair is used again, with tau held to 4 bits as the one crossing cut.
- **Cell budget not met.** The reduced kr_phase and kr_dfe alone count about 33,000 kit cells against 30,000 for the whole logic. Not fixed. The code registers of six stages, the crossing sums and the decision slots set the size (see the logic note).
- **Priming words at the clock edge, not the aperture.** The lane first made its priming words with the samples at the clock edges, while the comparators sample 14.9 ps earlier at typical. The primed phase then lay about 0.25 UI from the lane's own, so the first counted word took a slope of about 0.3 UI a word, and the lane bench (typical, commit 8a6cd1b) read an inner eye of 91.55 mV against the AMI model's 114.37 mV (24.92%). The priming words now sample at the aperture, as the AMI model does. Decided again offline on that run's saved codes, this gives PHI 82 83 84 85 against the model's 80 80 81 81 and an inner eye of 111.68 mV, the same as without priming. The lane bench has not been rerun with this change.
- **Nearer coefficient short of h1 with one adapting bit a quarter.** With four adapting bits a word, an adapting bin takes about two early updates a word while the phase is held, eight times fewer than with a stride of 4. The logic bench's nearer-coefficient case then ended 5.2 mV short of h1(p) in bin 2 after 300 words, against 5 mV (`signoff sim signoff/kresta.toml logic`, before commit 5510531). The case now runs 1,200 words a bin with the same 5 mV check, and every bin ends within 0.9 mV.
- **Adaptation over size and 8 ns.** The first reduced kr_adapt took 19,896 cells and its bin update took 17.56 ns at the slow corner, because every term formed its own S_AVE product and was routed at full width into its bin, and the rounding, shift, addition and clamp into alpha sat in one cycle. The bins now keep sample codes, a count and reference ratios, and the products are formed once at the bin's turn, which takes four word stages before alpha (latency 6), with the S_AVE update over two words. kr_adapt now meets 8 ns unplaced at 11,485 cells (commit cdb7fd7), which is still over its budget.
- **Adaptation copy behind two decision stages.** kr_adapt copied a bin's sums with the word that arrived at the same clock, which holds exactly the words up to k - 2 only while the words come back to back. After a pause of two or more clocks, word k - 1 had already arrived when word k read alpha, so its terms went into the copy one turn early, while the model keeps them for the bin's next turn. A logic bench case with enable switched off for two to five clocks after five of 240 words counted 198 failed checks from word 57 on. kr_adapt now counts the words between the table stage and itself and holds the latest word's terms of the bin in turn apart until the next word reads alpha, and the same case passes. A freeze or an override also drops the terms of words still in the decision stages, as the model clears the words it has not yet taken.
- **PRBS lock in the count's clock.** The balanced error tree still fed the lock register and the error counter in the same clock, which missed 8 ns at slow by 2.26 ns with kr_prbs alone as top. The word's error count, transition flag and bit count now go into registers of their own, and the lock and counters take them one clock later. The checker is not in the model, so the model is unchanged. The logic bench passed with it, and kr_prbs has not been through the flow again.
- **Lane trained too briefly for one adapting bit a quarter.** With the joined reduced logic the lane at typical read an inner eye of 90.08 mV (commit e7782e3) against 112.74 mV before. The lane adapted on 400 link-model words, which suited the earlier stride of 4. On the logic bench's 14 dB channel at +200 ppm the link model's bins 6 and 7 stood at 14.1 and 7.9 mV after 400 words against 21.1 and 21.9 mV after 2,400, and settle after about 1,500 words. The lane now trains on 2,400 words, which costs about 2 CPU s.
- **Linear mean slipped at slow and cold.** The linear-mean kr_phase unwrapped each crossing about a prediction from two words back (that word's mean plus twice its slope). Under 0.3 UIpp at 10 MHz the prediction misses by up to 0.11 UI from the phase's curvature alone, plus about 3.6 times the mean's noise, and at slow the crossings spread about ±0.3 UI, so crossings crossed the unwrap boundary. Each one moved by a whole UI towards the prediction, the mean followed the prediction's error and the slope carried it on, so the phase walked off by half a UI (model bench ber_exponent 2.01 at slow and 3.29 at cold, worst decision phase 0.500 UI). The word phase is now the angle of a phasor of four quarter-UI crossing bins, which needs no prediction, and the model bench gave 8.06 at slow with 0 errors counted (commit 9610be0).
- **Phasor angle over 8 ns.** The first four-bin kr_phase took the angle with a reciprocal product and a 129-entry arctangent table in stage 2, which arrived at 15.9 ns at slow on an unplaced check of that stage alone. The angle now comes from 16 ratio slices found by comparisons, for both orders of the magnitudes, and its table, unfolding, slope and held mean moved to stage 3. Stage 2 then arrived at 7.84 ns and stage 3 at 7.11 ns on the same check (commit 9610be0).
- **kr_dfe over its share and late at slow.** The decision logic counts 16,745 cells against 8,000, and its decision stage arrives at 9.50 ns against 8 ns at slow with the 5% derate (unplaced). Sharing the bin terms and counting the bounds along diagonals took the table builders from about 2,200 to about 1,360 cells each, but the 132 slots stay at about 56 cells each. Not fixed. The slot lookup and the path from the offset registers through the prefix into the packing set both figures (see the logic note).
- **Adaptation still over its share after the table-stage picks.** Taking the adapting bits' samples, the magnitude sum and the eye measure from kr_dfe's table stage lets kr_dfe drop the word's codes from its output, but it moves no logic out of kr_adapt, which counts 10,641 cells against the 6,000 set for it (commit 6e26794). The word terms, bin sums and turn products take about 5,300 cells and S_AVE with its magnitude sum about 3,200. Not fixed.
- **Decision slots still over their share.** Fixing each unit's middle sample (row bounds for offset 1, column bounds otherwise, offset 2 as a shift of one unit) took a slot from about 56 to about 45 cells and kr_dfe from 16,073 to 15,088 cells (commit 01c3d6e), against 8,000. A shared 8:1 select of a row and its mirror saved only 5% of a quarter's slots, and 64-bit truth tables read by 64:1 selections tripled them because ABC did not map them onto mux4 cells. The two comparisons of a code with a 4-bit bound take about 20 of the 45 cells. Not fixed. The packing moved into a stage of its own, and the decision stage now meets 8 ns at slow with buffering (+1.24 ns, unplaced).
- **Offset copies merged by synthesis.** A keep attribute on the array of offset copies, or on one process that wrote every copy, did not stop Yosys from merging the 32 copies into each quarter's own offset register (1,396 flip-flops in all). The attribute holds only on a process that writes a variable of its own, so each copy now has one (1,420 flip-flops, commit 01c3d6e).
- **AMI model compared from reset.** With the reduced logic the lane's AMI agreement read 49.62% at fast (AMI eye 69.94 mV against the lane's 138.84 mV) and 22.28% at slow in the clean-clone run, and the same 49.62% in a single run at fast (`signoff sim signoff/kresta.toml lane --corner fast`, commit 3a3be50 with only the bench's saving of the comparison's inputs added). The lane primed the RTL with four model words, but the AMI model started from reset. Replayed on that run's saved ac sweep, codes and coefficients, the model's first word took PHI 90 90 90 90 where the RTL's took 76 76 75 75, and its second 85 83 81 80. Three more faults stood behind a plain priming of the model:
  - The model words led their first captured word by 511.9 UI, not a whole number, so the word after them started 0.10 UI from the lane's phase, and their PRBS bits could not be placed ahead of the lane's bit 0.
  - The model words sampled the ADC input's pulse at the aperture, which is measured on the comparator's own tap. The centre tap's pulse peaks 5.0 ps later than the ADC input's at fast and 10.0 ps later at slow, and at slow it is also wider. Taking the tap's delay alone off the instant still left the model words' PHI about 25/128 UI from the lane's own codes at slow.
  - The unwrap's reset transient lasts several words, longer where the first priming word starts near a wrap. With eight words the AMI model's PHI at slow ran 123, 121 to 118, 111 to 102 and on to 119, 2, 14, 25 in the last priming word, and the lane at slow read an AMI eye of -124.69 mV with 20 errors against the RTL's 52.52 mV (`signoff sim signoff/kresta.toml lane --corner slow`, commit 3d74a15). The same commit read 0.00% at fast (142.55 mV from both).

  The model words now lead by whole UI, are made on the centre tap's own pulse and number 24, and the AMI model's wave carries the same PRBS bits ahead of bit 0, whose decisions are dropped. Decided again offline on the saved codes and ac sweeps of the two runs on commit 3d74a15, this gives 142.55 mV from both at fast (0.00%) and 64.43 mV from the RTL against 65.31 mV from the AMI model at slow (1.36%), on commit 4ccfdfc. With 12, 16 and 32 words the same replays read 0.00, 2.68 and 2.68% at fast and 15.64, 1.36 and 1.36% at slow. The lane has not been run with this commit.
- **Flow on kr_top far over its time.** With the count's limit lifted on a scratch copy, the flow's own synthesis of kr_top (commit dd35ebc, 42,056 cells in the count) gave 125,171 instances, 62,418 of them buffers in the synthesised netlist, and floorplan timing repair iterated on the reset synchroniser's unbuffered fanout into every flip-flop's reset. The run was stopped in global placement after about 39 minutes of wall time. Not fixed: the logic is over its cell budget, so the flow bench stops after the count, and the buffers and the reset tree are still to be looked at on a logic within it.
