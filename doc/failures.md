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
- **Loads on vbg moved every tail.** Current drawn from vbg added to the current copied into the replica, so 20 uA on vbg shifted every tail by 8%. vbg has its own two-stage buffer.
- **vbg buffer rang.** Its first cut had 34 degrees of phase margin, because the 1 kohm nulling resistor was below 1/gm of the output device and left a right-half-plane zero near 31 MHz. With 4 kohm and a wider mirror the margin is at least 77 degrees.
- **Channel return on ground.** In the front-end bench an earlier channel's shunt branches pulled the pad common mode about 100 mV below VTERM, and the CTLE reached 1.63 V Vce at fast. The bench driver runs at VTERM (0.76 vcc) and the channel in use has no DC path to its return.
- **Follower Cbc on the CTLE output.** Followers of 32 units a side, taken for the threshold budget on the view that their input capacitance is small, cut the CTLE's peaking at 8 GHz from 7.7 dB to 3.7 dB and its bandwidth from 25 to 14 GHz, because each unit's Cbc sits between the CTLE output and vcc. The followers now have 16 units a side, which give 6.7 dB of peaking and 19.7 GHz at typical. Their share of the threshold error rises from 1.05 to 1.48 mV sigma, and the budget's estimate from 6.7 to 7.45 mV against 8 mV. At slow the peaking is 4.5 dB.

## Comparator and flash ADC

- **Ladder current followed two resistor kinds.** Ladder current taken from vbn units follows rppd while the taps are rsil, so the outer thresholds moved 11 mV at cold and fast. The ladder current now comes from a vbg over rsil loop, within 1.3 mV at every corner.
- **Ratio lost between resistor shapes.** The kit's corners scale sheet resistance but not contacts, so segments and reference of different shapes lost their ratio by about 3%. Every rsil is built from one 100 ohm unit.
- **Error amplifier starved.** The top PMOS needed 1.6 V of Vsg, which left the error amplifier 0.38 V of Vce. PMOS W/L was raised to 80.
- **Tap delay spread.** The spread was 7 ps (6RC with 66 fF a pin), then 5.2 ps with the PMOS drain on tap 0. rsil equalisers in series with the inner taps and a series resistor at the top source give 1.37 ps.
- **Master kept the previous sample.** The master's 300 ohm loads and about 70 fF gave it a 20 ps time constant against about 45 ps of track window, and the track pair's Cbc carried its 0.3 V recovery back onto the preamp output, which then lagged for about 30 ps. After -200 mV the comparator repeated the old decision up to +3 mV at cold. The master now runs 2 mA into 150 ohm, matching junctions from the opposite collectors neutralise the track pair's Cbc, and the slave's track pair has one unit a side. It then resolves 2 mV after -200 mV at cold and repeats the old decision at 1.5 mV.
- **One-unit master hold pair.** Halving the hold pair to one unit a side at 2 mA put it past its peak fT, and the master took about 13 ps per e-fold to regenerate. The hold pair keeps two units a side.
- **Master loads of 100 ohm.** With 0.2 V of master swing, the slave's track pair turning on at the sampling edge kicked the master back towards the slave's previous state and flipped a 2 mV decision. The master keeps 0.3 V of swing.
- **Latch tails from the clock driver's level.** The comparators took the ADC clock driver's level directly, which left every latch tail 0.34 V at cold. The spine is AC-coupled at the flash ADC's clock input and re-biased from a divider near 0.6 vcc.
- **Start-up run stalled on the supply ramp.** A supply ramp with a 2 ns step limit stopped on a timestep too small in an encoder device near 2.1 V of supply, with and without initial conditions at zero. The start-up deck limits the step to 0.1 ns.
- **Every dc point fell back to gmin stepping.** A dc sweep of the bench input, with or without KLU and with the front end alone, solved each point by gmin stepping (about 15 s a point), so the adc bench maps its drive from five points and a cubic fit, and takes the operating point from the first point of its transient.
- **Codes lost after full-scale steps.** 0.5 pF of PMOS drain behind 250 ohm took current from the ladder for about two samples after each full-scale step, and 3 of 16 codes failed. A short-channel PMOS (L = 0.5 um) behind 160 ohm fails none.
- **Mirror ratio.** With unequal Vsd the PMOS mirror ratio was off by about 2%. Drain resistors equalise it.
- **Flash ADC deck stopped at its transient's start.** With the encoder's flip-flops and the comparator spine AC-coupled, the deck's plain operating point converged but the transient's, with the input at full scale at t = 0, failed in gmin and source stepping (the deck printed no code or threshold). The input now starts at zero differential and reaches full scale in 20 ps, ahead of the first checked sample.

- **Mismatch samples over the threshold limit.** With followers of 16 units a side, two of the first five mismatch samples of the adc bench at typical exceed 8 mV. In sample 3 every threshold moves down, by 2 to 6.5 mV against the nominal run, which points to a term shared by the seven comparators (the follower pair or the ladder's drive). In sample 5 th_7 sits at 139.28 mV, 10.7 mV short, while th_1 is 4.3 mV inside, so the span is short. Neither cause has been isolated, and the budget's 7.45 mV estimate is not borne out. Not fixed yet.

## Encoder and demultiplexer

- **demux tail at cold.** With Nx=1 clock pairs the tails fell to 0.378 V at each clock crossing, because the shared emitter drops about 0.13 V while both sides conduct. Clock pairs of Nx=3 give 0.431 V at cold.
- **Encoder slow at 105 C.** With every gate at 0.5 mA the slow corner took 67.3 ps to a valid code, because the 600 ohm outputs drive about 30 fF. b1 and b0 at 0.75 mA with 400 ohm loads bring it to 53.3 ps.
- **Lower device straight into a load.** In the encoder's AND and OR gates and the b2 buffer it would see about 1.7 V Vce at fast. Cascodes with their base on vcc fix it.
- **Capture edge moved on estimates.** The capture was first moved to Q's falling edge, from the encoder's 0.15 V code window and the retimer's cold delay taken for slow, which put I's falling edge near 21 ps of setup at slow. The encoder deck's capture path then measured Q's edge at slow with 70.0 ps of setup and only 34.1 ps of hold, and I's edge with 40.7 ps and 63.7 ps, because the code's zero crossings lie wider than its 0.15 V window and the retimer is slower at slow than at cold. The retimer takes I's falling edge again, now from ADC 0's encoder branch.
- **Capture deck's operating point at cold.** With the divider, retimer and clocked 1:2 added, the encoder deck's operating point failed at cold (gmin and source stepping, KLU and sparse, clock started at its common mode, 10% and 100% of its swing), and at fast and slow KLU failed while the sparse solver converged. Not fixed; the cold capture is not measured.
- **Late comparators that were not late.** A comparator repeats its last decision for inputs within 2 to 5 mV of its threshold after a 25 mV sample the other way, so a 0.5 mV input after such a sample, and an imbalance sweep centred on zero, were decided at the normal delay. The encoder deck now finds the balance point for a fixed history first (+4.574 mV at slow) and sweeps around it.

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
- **Wire loads counted twice or missing.** Leaf blocks loaded their own ports (the follower outputs, the encoder's b1, the divider output, the demultiplexers' data and clock inputs, the comparator's preamp outputs) while the level above loaded the same nets again, the ADC clock was loaded as a spine both in the lane and in the flash ADC, and the ladder taps, equaliser outputs and first-to-second 1:2 nets carried nothing. The estimates ran from 0.067 to 0.2 fF/um. Every net now carries one Cw in the lowest level that holds all its ends, at one density a layer from the PDK's extraction rules (block interfaces, wire loads).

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

## Work not in the lane yet

These failures were met on blocks that were built and run in their own decks this round but are not in the lane, for the reasons given.

- **Retimed encoder's operating point.** The encoder with two Gray flip-flops takes its flip-flop clock AC-coupled and re-biased inside, so at DC each flip-flop latch sits with its clock pair balanced. In the lane the operating point then failed under KLU at slow, cold and fast (singular matrix at the flip-flops, gmin and source stepping failed), the sparse solver needed over 12 minutes, and at fast the transient fell back to the sparse solver too. The encoder was taken back out of the lane. A fix must give the flip-flops a defined state at DC without weakening the clock's headroom at cold.
- **Capture edge moved on estimates.** ADC 0's capture was first moved to Q's falling edge on estimates. The encoder deck then measured 70.0 ps of setup but only 34.1 ps of hold on Q's edge at slow, against 40.7 ps and 63.7 ps on I's falling edge, which was kept.
- **Late comparators that were not late.** A comparator repeats its last decision for inputs within 2 to 5 mV of its threshold after a 25 mV sample the other way, so a late-comparator case centred on zero was decided at the normal delay. The encoder deck finds the balance point for a fixed history first (+4.574 mV at slow) and sweeps around it.
- **Follower capacitance.** Followers of 32 units a side, which the threshold budget asked for, load the CTLE output with their base-collector capacitance and cut its peaking at 8 GHz from 7.7 to 3.7 dB and its bandwidth from 25 to 14 GHz. 16 units keep 6.7 dB at typical but give only 4.5 dB at slow.
- **Threshold mismatch over the limit.** With preamp averaging, dummy preamps and 16-unit followers, the adc bench gave 6.19, 4.73, 8.55, 6.50 and 10.72 mV in samples 1 to 5 of 16 at typical. In sample 3 all seven thresholds moved down together, which points to a part the comparators share (the follower pair or the ladder drive). The cause was not isolated.
- **adc bench cost.** The clocked staircase on 930 npn13G2 costs 5 to 6 CPU minutes a sample, so 16 samples, four corners and a fault rerun do not fit the sign-off run's budget.
