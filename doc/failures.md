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

- **Mismatch samples over the threshold limit.** With followers of 16 units a side, two of the first five mismatch samples of the adc bench at typical exceed 8 mV. In sample 3 every threshold moves down, by 2 to 6.5 mV against the nominal run, which points to a term shared by the seven comparators (the follower pair or the ladder's drive). In sample 5 th_7 sits at 139.28 mV, 10.7 mV short, while th_1 is 4.3 mV inside, so the span is short. Neither cause has been isolated, and the budget's 7.45 mV estimate is not borne out. Not fixed yet.

## Encoder and demultiplexer

- **demux tail at cold.** With Nx=1 clock pairs the tails fell to 0.378 V at each clock crossing, because the shared emitter drops about 0.13 V while both sides conduct. Clock pairs of Nx=3 give 0.431 V at cold.
- **Encoder slow at 105 C.** With every gate at 0.5 mA the slow corner took 67.3 ps to a valid code, because the 600 ohm outputs drive about 30 fF. b1 and b0 at 0.75 mA with 400 ohm loads bring it to 53.3 ps.
- **Lower device straight into a load.** In the encoder's AND and OR gates and the b2 buffer it would see about 1.7 V Vce at fast. Cascodes with their base on vcc fix it.

## Clocks

- **Re-bias reference over 1.6 V.** The first clock-input re-bias reference was a tail unit under a resistor from vcc, which sat at 1.80 V Vce at typical. It is now an rppd divider, and the highest Vce in the clock blocks is 1.43 to 1.48 V.
- **Clock swing under 0.3 V.** The first clock_buffer swing was 0.294 V at typical and 0.275 V at fast. The load resistance was raised by 11%, which gives 0.344 to 0.348 V.
- **I/Q skew from the divider load.** The divider loads only the I input buffer, which made I 1.37 ps slower than Q. A dummy divider on Q brings the skew to 0.11 ps, and the lane carries it.
- **Lower-level clock too low for a tail at cold.** A clock pair fed directly from the lower CML level (1.30 V at cold) leaves its tail about 0.31 V. The clock blocks couple their clock input through a MIM capacitor and re-bias it inside.

## Lane bench

- **Offset on the coupling capacitors at start.** The clock inputs are AC-coupled (tau about 0.6 ns), so a transient that starts from an operating point with the clock at full differential carries an offset on the coupling capacitors at first. The first counted sample lies after the flight time, more than 2.3 ns in, where the offset has decayed to about 2%. A start at a clock crossing, tried first to avoid the offset, left every latch balanced at t = 0 (next notes).
- **Operating point solved four times.** The full lane's operating point takes 5 to 14 minutes, and each deck (ac, clock delay, transient) solved it again. One session now solves it and runs the ac sweep, and the transients start from it as a nodeset on the HBT terminals. KLU refuses a nodeset on a device's internal nodes, so only terminals are given.
- **Transient start at a clock crossing.** With the clocks crossing zero at t = 0 every latch clock pair started balanced, and at the slow corner the transient's own operating point did not converge from the nodeset in over 7 minutes. The transients now start with I fully high and Q low, the state that the operating point solves, and the AC-coupled clock inputs lose the resulting offset (tau about 0.6 ns) well before the first counted sample.
- **Behavioural comparator undecided at idle.** With the line idle at exactly 0 V differential, the behavioural middle comparator sat inside its digital bridge's undecided band and gave an unknown code. The stand-in carries a 1 mV offset, as a real comparator would, and its band is 1 nV wide.
