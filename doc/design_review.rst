Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. Each finding below is a failing case worked through the plan, with the fix taken and the test or run that covers it. A second review of the plan added cases S1 to S3. A review of the first lane added L1 to L10, a review of the changed plan P1 to P5, a review of the encoder change E1, a review of the logic, model and corners work M1 to M10, a review of the plan as changed after them Q1 to Q9, and a review of the four-bin phase that replaced the linear mean B1 to B6. Where the covering test is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A preamp pair of one npn13G2 a side has 3.7 mV sigma of ΔVbe, because the kit draws its IS mismatch once per instance. The worst of 112 comparators at 2.8 sigma then exceeds the 8 mV threshold limit, and the follower pair shifts all seven thresholds of an ADC.
     - serious
     - Preamp, follower, latch and bandgap pairs are arrays of separate unit instances, at least 8 a side for preamp and follower. The threshold budget is 7.3 mV at 2.8 sigma. No instance sets ``mm_ok``.
     - ``tests/test_pair_mismatch.py`` (one-pair deck, ΔVbe sigma for 1 and 8 units over 32 fixed seeds at typical). It reads 4.60 mV for one unit a side and 2.09 mV for eight, against 4.8 and 1.7 mV expected, because the kit's per-instance area also scales the series resistances and the Vbe slope at 0.25 mA is 33.9 mV per neper. With 1.7 mV for both preamp and follower pairs, the 2.8-sigma budget comes to about 8.8 mV, over the 8 mV limit. The adc bench under ``threshold_mismatch`` (16 fixed-seed samples at typical, schematic, in the sign-off run) gives a worst error of 3.82 to 13.08 mV on the product's comparator, three samples over 8 mV, and the row stands in ``signoff/pending``.
   * - R2
     - The nearer sample was given the reference S_AVE tri(p), half of S_AVE at a quarter-UI phase, so the coefficients settled near h1 - h0/2 and the inner eye closed.
     - serious
     - D(p) = S_AVE tri(p) / tri(p_near).
     - ``tests/test_backend.py``: synthetic pulse of known h0(p) and h1(p), phase frozen in each bin, nearer coefficient within 0.25 LSB of h1(p). The logic bench runs the same pulse through the RTL, nearer coefficient within 5 mV of h1(p) in each bin.
   * - R3
     - The late sample was adapted on the transition before its bit, where its triangle reference is wrong, and the eye fell to half.
     - serious
     - The early sample adapts when d[n] differs from d[n-1], the late one when d[n+1] differs from d[n].
     - ``tests/test_backend.py``: ideal triangle at the quarter-UI phase, late coefficient within 10 mV of zero.
   * - R4
     - A coefficient fixed point exists on any channel, and noise crosses zero more often than data, so the sequencer could neither fail a calibration nor reject silence.
     - serious
     - ACQUIRE needs S_AVE of at least 50 mV and a crossing count in a window. ADAPT needs an eye measure under its threshold and updates in every visited bin.
     - Logic-bench cases: a 30 dB channel ends in ADAPT_FAIL, an idle line with 5 mV rms of noise ends in NO_SIGNAL, ±50 ppm locks only with all eight bins trained, and a 10 us loss of signal returns through ACQUIRE to LOCKED.
   * - R5
     - A latch retimes only an edge that arrives while it is opaque, so with 20 to 32 ps of divider delay ADC 1's first 1:2 sampled during its code change.
     - serious
     - Master-slave retimers in a chain I to Q to Ib to Qb, each on the edge opposite to its comparators' update.
     - Retimer for ADC 0 in the lane, checked there by comparing its first 1:2 outputs with the encoder codes (no mismatch at typical). ``benches/unit/retimer.sp`` swept the divider delay from 5.6 to 41.2 ps with added wire load at typical, cold and fast, and the retimed edge moved by at most 0.6 ps. The deser bench over all four ADCs with the divider delay swept by ±30% is not built yet.
   * - R6
     - The preamp sat two Vbe and three taps below the CTLE output, leaving 0.30 to 0.36 V for its tail at cold, and its collectors saw more than 1.6 V.
     - major
     - Ladders fed at their centre tap, cascoded preamp, rppd tails where the common mode is fixed, and a headroom table at cold and fast in each sizing note.
     - Sizing notes in ``doc/sizing``. The lane prints the worst Vce and lowest tail voltage at its operating point: 1.45 V and 0.58 V at typical, 1.34 V and 0.55 V at slow, 1.29 V and 0.42 V at cold, and 1.58 V and 0.64 V at fast, with the comparator spine and the first 1:2's clock re-biased (L5). The adc bench holds ``adc_device_voltage`` over its operating point and threshold visits: 1.486, 1.411, 1.478 and 1.591 V at typical, slow, cold and fast, after the follower tails' collectors were put behind 125 ohm (they read 1.641 V at fast before). Row ``deser_device_voltage`` waits for its bench.
   * - R7
     - The phase moves up to 0.101 UI a word, and a first-order filter across words lags a ramp by 0.15 UI, which cut the inner eye from 121 to 46 mV.
     - major
     - Per-quarter phase from the word's own mean plus the word-to-word slope, with no filter in the decision path.
     - ``tests/test_backend.py``: ±200 ppm with 0.3 UIpp at 10 MHz, each bit's decision phase within 0.03 UI of the true phase. It fails, with a worst error of 0.098 UI (0.025 UI rms) and no bit errors, because crossings taken from 3-bit codes move the word's mean phase in steps of about 1/6 UI. The test stays in as a strict expected failure and the miss is on the pending list. The logic-bench ramp of 0.1 UI a word matches the model on every word and decides without bit errors.
   * - R8
     - A run of 80 us measured against its own final value never reports more than 80 us, so a mu eight times too small passed.
     - major
     - Runs of 240 us, final value the mean of the last 80 us, failure where the band is not held.
     - ``tests/test_ami.py``: synthetic traces settling at 40 us (reads 40), at 120 us (reads 120, over the limit) and never (fails), and the model bench's ``converge_us``. The model run with mu divided by 8 does not fail: from presets 75 mV off, the coefficients still enter the 1 LSB band within a few us, so the case stays in as a strict expected failure and is on the pending list.
   * - R9
     - Twelve copies of a deser deck count the shared clock chain twelve times, or a source-fed deck never.
     - major
     - Every block on its own supply source, energy as current times copies from one table, the chain counted once.
     - The lane deck gives each block kind its own supply. The energy sum and its unit test are not built yet.
   * - R10
     - Word-wide sums on a kit with no full-adder cell come to 40k to 55k cells, and the coefficient loop takes 12 to 18 ns at the slow corner against 7.6 ns.
     - major
     - A 25k cell budget counted by Yosys first, and adaptation on a declared subset of transitions with a declared latency L copied into the model.
     - The back end model carries L and the subset as configuration, and the logic uses its defaults (L = 2, stride 4) bit for bit. Yosys counts about 158,000 generic cells (kr_phase 68,000 to 81,000, kr_dfe 50,000, kr_adapt 30,000), six times the 25k budget, which is on the pending list. The flow script is not built yet.
   * - R11
     - The RTL decides whole 128 UI words, so a 200 UI lane cannot give 32 lead-in plus 127 counted bits.
     - major
     - The lane runs for the flight time plus two words plus two samples.
     - ``tests/test_backend.py`` packing test (two words give at least 159 bits). The lane prints ``bits_counted`` and ``lead_in_bits``.
   * - R12
     - npn13G2 takes no model parameter from ``le``, so a planted slip written as ``le`` changed nothing.
     - minor
     - The planted preamp fault sets every unit of one input side to Nx = 2.
     - The fault ``preamp_side_nx2`` in the sign-off run, caught by ``threshold_corners``: the adc bench reads 23.08, 28.85, 21.94 and 21.36 mV with it at typical, slow, cold and fast in the clean-clone run.
   * - S1
     - Separate 2 GHz and 1 GHz dividers per ADC have no common start state, so ADC 1's second 1:2 can group its samples 4 UI away from ADC 0's and the fixed permutation fails.
     - serious
     - Divide once to 2 GHz and 1 GHz and retime those clocks from ADC to ADC like the 4 GHz clock.
     - The deser bench with sample order checked across all four ADCs from different divider start states. Not built yet.
   * - S2
     - Nothing makes the 500 MHz, 250 MHz and 125 MHz clocks or defines where the logic captures the CMOS outputs, so the logic's capture edge can fall on the demultiplexer's output change.
     - serious
     - One shared divider from 1 GHz to 125 MHz with its CML-to-CMOS converter. The logic's clock and capture edge are stated, and the measured output delays become the flow's input constraints.
     - The deser bench and the flow's input constraints. Not built yet.
   * - S3
     - Coefficients that start at zero already lie about 1 LSB from their true values, so a frozen or very slow adaptation reads a convergence time of 0.
     - major
     - Each offset runs from two presets more than 1 LSB above and below the expected coefficients. Both runs must reach the same final values, and both are timed against them.
     - Model bench (``converge_us``): presets 1.5 LSB either side of the coefficients expected from the pulse, finals within half an LSB of each other, each preset checked to start more than 1 LSB from the common final. ``tests/test_ami.py`` covers the pair rule in both orders, finals that differ and a preset inside the band.
   * - L1
     - ADC 0's first 1:2 captured 75.8 ps after the sampling edge while the code was valid from 53 to 157 ps, with about 0 ps of setup at slow, and binary was formed ahead of any latch, so a late centre comparator could be captured as any code.
     - serious
     - Bubble-corrected thermometer to Gray, the Gray bits retimed by two CML master-slave flip-flops in series on a clock branch of the ADC's own, then Gray to binary, with ADC 0's capture taken from that branch. This encoder was built and run in its own deck, but it is not in the lane yet. Its flip-flop clock is AC-coupled, so at DC the flip-flops sit balanced. In a first try the lane's operating point failed under KLU at slow, cold and fast. In a second try, with the averaged comparator and the bandgap started near its working state, it converged at typical and fast but not at slow and cold, and the typical corner took 1,762 CPU s against the 1,300 s budget.
     - Not met in the product. In its own deck at all four corners the retimed encoder gave no code error on every single-bubble pattern and on a late t2, t4 and t6, its code was valid from 286 to 392 ps after the sampling edge, and the capture had 40.7 ps of setup and 63.7 ps of hold at slow. In the lane at typical (second try) it gave 0 errors over 240 bits and 45.2 ps of setup and 64.7 ps of hold. The lane with the present encoder prints ``capture_setup_ps`` and ``capture_hold_ps``, read at the first 1:2's clock pairs behind its clock coupling (L5): 14.7 ps of setup at slow, 33.1, 20.3 and 33.7 ps at typical, cold and fast, with 73.4 to 78.5 ps of hold. The item stands in ``signoff/pending``.
   * - L2
     - The comparator's master latch kept part of the previous sample, so +2 mV after -200 mV was decided wrong at typical.
     - serious
     - A master that settles within its track window. A faster master (2 mA into 150 ohm) with a neutralised track pair was built and decided +2 mV after -200 mV right at typical and cold, but 1.5 mV after -200 mV takes the previous sign at every corner. In the lane, with averaging and the re-biased spine, it gave 0 errors at typical and slow but a 68.17 mV inner eye at slow against 75 mV, while the AMI model on the same thresholds read 108.79 mV, so it is not in the product.
     - Not met. The adc bench's memory test (nominal devices, every corner, in the sign-off run) sets each comparator's input 1 mV above its measured threshold after two samples at -200 mV and 1 mV below it after two at +200 mV. On the product's comparator the small samples take the previous sign in 14 of 14 at typical, slow and cold, and in none at fast (``memory_errors``). At typical each comparator's own taps still carry the previous sign at its clock edge in all 14 (3.11 to 16.46 mV), and every decision follows its taps, so the follower and ladder fail the test before the comparator does. A faster master passed the comparator's own memory deck (``benches/unit/comparator_memory.sp``) at all four corners but stopped the lane at slow, so it is not in the product. The bench also prints the clocked minus static threshold (``dynamic_offset_mv``, 0.73 to 3.10 mV). The item stands in ``signoff/pending``.
   * - L3
     - The inner eye labelled each value by its own decision, so it was positive by construction, and the PRBS checker passed an all-zero stream. The lane never compared the decided bits with the bits sent.
     - serious
     - The decided bits are compared with the bits sent at the lag of highest correlation, which must stand clear of every other lag. Each decision value is labelled by the bit sent. A constant or unaligned stream stops the run.
     - ``tests/test_measure.py``: random decisions have no clear lag and, at a given lag, a negative eye and errors; all-zero and all-one streams fail; a shifted PRBS reports its lag. The lane gave 0 errors over 240 bits at all four corners.
   * - L4
     - One lane corner cost about 3,200 CPU s, which puts CI on a 2-core machine past its time limit.
     - serious
     - The ac analysis alone with KLU and keepopinfo (sparse solver as fallback), no nodeset on the transient other than the bandgap core's start, the clock delay from the clock path alone at 2 ps, only the captured vectors saved, replica demultiplexers as their input stages, and, without the mismatch library, identical parallel branches joined and exact parallel duplicates merged.
     - ``tests/test_merge.py`` (merged and unmerged decks agree within 0.1 mV) and the solver fallback tests in ``tests/test_lanecore.py``. The lane prints ``cpu_s``: 976 s at typical, 894 s at slow, 1,152 s at cold and 1,148 s at fast in the runs of ``signoff sim`` on a shared machine after the branches were joined, with every captured code as before the join and about 92% of the time in the transient. With the re-biased clocks of L5 the runs gave 1,163, 935, 1,293 and 1,247 s on a more heavily loaded machine. ``.ci/run`` prints its wall time, the benches' CPU and a projection for 2 cores.
   * - L5
     - The ADC clock drivers sit low enough at cold to leave every comparator latch tail 0.341 V at the clock crossing.
     - major
     - Each ADC's clock spine AC-coupled and re-biased near 0.6 vcc at the ADC, with the present comparator. The lowest tail at cold then sat in ADC 0's first 1:2 (0.377 V), whose clock from the retimer sits as low, so demux_cml's clock is AC-coupled and re-biased at 0.6 vcc as well.
     - The lane's lowest tail at cold is 0.425 V (an encoder tail unit), with the comparator latch tails at 0.480 V and the first 1:2's at 0.472 V (``signoff sim signoff/kresta.toml lane --corner cold``, schematic). The lane gave 0 errors over 240 bits at all four corners and an inner eye of 96.82 mV at slow (96.76 mV before).
   * - L6
     - The R3 triangle test ran at the one phase where the old fault is hidden, and removing the slope term of R7 passed every behavioural test.
     - major
     - Tests at the phases that show each fault.
     - ``tests/test_backend.py``: the triangle at 0.125, 0.25 and 0.375 UI, a phase ramp of 0.1 UI a word on words whose crossings are exact in the table (each quarter within 1/128 UI of mean plus slope), and bounds on the R7 run (worst at most 0.11 UI, rms at most 0.03 UI) beside the listed miss at 0.03 UI.
   * - L7
     - The link model quantised every ADC with one ADC's thresholds from a deck without the follower.
     - major
     - Each ADC's seven thresholds measured at the corner through the front end, follower included, referred to ADC 0's input and given to the link model.
     - ``tests/test_thresholds.py`` on a synthetic ramp with known thresholds. The lane prints each ADC's thresholds, -151.5 to 151.0 mV at typical. The adc bench judges the budget at the follower input (R1, P3).
   * - L8
     - The follower-to-ladder route was loaded twice, and ladder taps and the first-to-second 1:2 nets carried no wire load, with densities from 0.067 to 0.2 fF/um.
     - minor
     - One stated density a layer, every inter-block net loaded once.
     - Built on the averaged comparator with the retimed encoder (Metal3 0.15 fF/um for data, taps and bias, TopMetal1 0.16 fF/um for clocks, from the kit's extraction rules) and run in the block decks only. The product's netlists keep their earlier loads, and the item stands in ``signoff/pending``.
   * - L9
     - The retimer, divider, demultiplexer and clock buffer decks had never run at slow or at a crossed corner.
     - minor
     - Run those decks at slow and at the crossed corners, with the capture margins of L1.
     - ``make crossed`` (``kresta/crossed.py``) ran bias, clock_buffer, demux_cml, divider_cml, retimer, the front end, comparator, encoder and flash ADC decks at slow, cold and three crossings (datasheet, crossed corners). No block stopped working and no device passed 1.6 V Vce; the comparator's own deck gave a 0.406 V latch tail at cold. The flash ADC deck decided every code right but left the clocked thresholds beyond its 5 mV staircases unmeasured at four of the five corners, which stands in ``signoff/pending``. The lane's capture margins at slow are under L1.
   * - L10
     - The ladder reference loop is slew-limited and its start-up time after a supply ramp was never checked.
     - minor
     - A start-up case at cold with the time printed.
     - ``benches/unit/adc_startup.sp`` (bias block, front end and one flash ADC with its loads, every node from zero and the supply ramped over 100 ns, outside CI) prints when vbg, the ladder reference and each ladder span last enter 1% of their final values. Run at cold on the product's flash ADC with ``benches/unit/run benches/unit/adc_startup.sp cold`` (schematic, commit be182c5, 398 CPU s): vbg at 253.6 ns, the ladder reference at 388.4 ns and both ladder spans (150.2 mV) at 387.9 ns.
   * - P1
     - One Gray latch ahead of the binary XORs still spread an undecided bit over three codes, about 1e-9 a sample at slow.
     - serious
     - Master-slave flip-flops on the Gray bits before binary is formed (two, after E1).
     - As L1 and E1, not in the lane yet.
   * - P2
     - A retimer chain I to Q to Ib to Qb left one hand-off 8 to 18 ps from a transition.
     - serious
     - Each retimer samples its input at least 25 ps from its transitions, with ADC 0 and ADC 1 retimed from the divider and ADC 2 and ADC 3 from them.
     - ADC 0's retimer and capture in the lane (L1). The chain for ADC 1 to 3 waits for the deser bench and stands in ``signoff/pending``.
   * - P3
     - The threshold budget does not close with more units alone: 16 units a side still give about 7.9 mV.
     - serious
     - Resistive averaging between neighbouring preamp outputs, dummy preamps at both ends and a follower of 32 units a side.
     - Built and run, not in the product. 32 follower units cut the CTLE peaking at 8 GHz from 7.7 to 3.7 dB, and 16 units gave 6.7 dB at typical and 4.5 dB at slow. With 16 units the adc bench gave 6.19, 4.73, 8.55, 6.50 and 10.72 mV in samples 1 to 5 of 16 at typical, and the reworked bench on the same design with the retimed encoder gave six of 15 samples over 8 mV (13.46 mV worst), so ``threshold_mismatch`` is not met after four recorded attempts. The averaged comparator is not in the product (L2). The product's comparator gives 3.82 to 13.08 mV over the 16 samples in the sign-off run. The item stands in ``signoff/pending``.
   * - P4
     - The plan's bench budgets came to about 110 minutes of CI on 2 cores.
     - major
     - A lane corner at most 1,300 CPU s, thresholds by a short search, and 180 CPU minutes for the whole sign-off run.
     - Every bench prints ``cpu_s`` and ``.ci/run`` prints its wall time, the benches' CPU sum and a projection for 2 cores. With the adc bench in the sign-off run (16 mismatch samples, four corners and its fault) and the re-biased spine, the lane took 1,056, 1,006, 1,282 and 1,267 CPU s at typical, slow, cold and fast in a run of ``.ci/run`` on a clean clone on 8 cores, where the sign-off benches took 9,276 CPU s with the fault runs and the whole script 9,507 CPU s (158 CPU minutes) and 1,828 s of wall time, at least 4,753 s projected on 2 cores. The adc bench's share is about 2,400 CPU s for its samples (sample 6 took 346 s on its solver fallbacks) and about 630 s each for its corners and its fault. On the extracted front end the lane took 1,427, 1,329, 1,593 and 1,699 CPU s at typical, slow, cold and fast (``signoff sim`` at each corner on commits daf58a6 and 70ab660, three runs at a time at a load of 7 to 18 on 8 cores), so the bar is not met and stands in ``signoff/pending``.
   * - P5
     - The plan listed per-ADC dividers, captured a 250 MHz stream on one 125 MHz edge, and let the PRBS checker lock on zeros.
     - minor
     - One divider chain, kr_top's first register on the 250 MHz clock, and a PRBS checker that clears its lock on a word with no transition.
     - ``rtl/kr_top.sv`` takes the demultiplexer outputs on the falling edge of the 250 MHz clock, and ``rtl/kr_prbs.sv`` clears its lock on a word without a transition (logic bench). The divider chain waits for the deser bench.
   * - E1
     - One Gray flip-flop leaves about 110 ps of regeneration at slow, about 2e-11 code errors a sample.
     - serious
     - Two flip-flops in series on a clock branch of their own.
     - Built with L1 and not in the lane yet. Its deck at slow gave a latch time constant of 5.85 ps, and an imbalance swept from 1 mV down to 10 nV around comparator 4's balance point always gave a consistent code, with at least 274 mV on every bit at the capture. With the code density measured near the thresholds that estimates 3.7e-17 code errors a sample, without noise or latch mismatch. The model's BER estimate carries no code-error term until the lane's own encoder has one, and that item stands in ``signoff/pending``.
   * - M1
     - The threshold error is set by the ladder reference and the bandgap, not the preamps. With one ladder under mismatch th_1 and th_7 spread by 2.94 mV sigma in opposite directions, against 0.8 mV planned for the ladder.
     - serious
     - The sink diode as six units with more emitter drop, the reference and top-source PMOS about four times the area, 12 sink units a ladder and a larger ΔVbe pair, then preamps and followers of 16 units (Q5).
     - A ladder-only mismatch deck at 0.9 mV sigma or less on th_1 and th_7, then ``threshold_mismatch``. Waits for the threshold reference repair, and the item stands in ``signoff/pending`` (``kresta:spec:threshold_mismatch``).
   * - M2
     - The adc bench's 1.5 ns ramp read about 2 mV of its own lag as threshold error (±153.4 mV against ±151.33 mV from DC operating points at typical).
     - serious
     - Thresholds from DC operating points of the whole bench with every master held in track, read at the taps too. Held levels were tried and dropped, because each preamp pair's self-heating keeps about 2 mV of the previous input with a time constant of about 12 ns.
     - ``tests/test_adc_dc.py``: with nominal devices at typical the bench agrees with ``benches/unit/adc_dc_thresholds.sp`` within 0.2 mV at every threshold (within 0.001 mV at commit 8b56848, schematic).
   * - M3
     - The memory test measured the ladder's own ISI (41 mV left at the outer taps 62.5 ps after a 351 mV step), which no comparator can pass, and the model left that ISI out.
     - serious
     - Each decision is judged against the comparator's own tap difference at its clock crossing, with small samples aimed at ±1 and ±3 mV there, and the comparator's memory is fitted. The model gives each comparator its own tap filter and samples at the comparators' measured aperture.
     - The adc bench's ``memory_mv`` at every corner, which misses the 1 mV aim (``review_l2_comparator_memory``), and ``ami_agreement`` at every corner in the lane bench, which is not met on the extracted front end (``kresta:spec:ami_agreement``).
   * - M4
     - Binary is still formed ahead of any latch, and ADC 0's first 1:2 captures with 14.7 ps of setup at slow against 25 ps.
     - serious
     - The encoder stops at bubble-corrected Gray, the first 1:2 captures the Gray bits, and a gray2bin block forms binary in CML after the 1:2's latches.
     - The encoder deck with late t2, t4 and t6 and every single bubble (at most 1 LSB after gray2bin), and capture setup and hold of at least 25 ps at every corner in the lane. Waits for the Gray capture, and the item stands in ``signoff/pending`` (``review_l1_encoder``).
   * - M5
     - AMI_GetWave read 0 V for a sample redrawn across a call boundary with jitter on, which gave one bit error on ch14 at typical with 128 bits a call.
     - serious
     - Each sample's jitter is drawn once, and enough of the previous call's wave is kept.
     - The GetWave call-split test: with jitter and noise on, calls of 1, 37, 128 and 4,096 bits give the same decisions as one call with the same seed.
   * - M6
     - The logic maps to about 119,000 cells against 25,000, and stage 2 of the phase estimator takes 85.2 ns at slow against 8 ns.
     - serious
     - The reduced form (linear mean with a reciprocal table, per-quarter decision tables, one adapting bit position a quarter) within the cell budget of M7 and 8 ns at slow, copied bit for bit into the model.
     - The flow script's cell count and slack, and the logic bench and convergence rows on the reduced form. Waits for the reduced logic and its flow, and the items stand in ``signoff/pending`` (``logic_cell_budget`` and the ``kresta:spec:logic_*`` rows).
   * - M7
     - The kit's stock OpenROAD flow took 4,114 CPU s on kr_seq alone and extrapolates to about 3 CPU hours for the logic. Its ``make lvs`` and ``make drc`` exit 0 without a check.
     - major
     - The flow counts cells first, synthesises for area, corrects the tracks, pads the cells, puts the derate in its SDC and uses a low utilisation (kr_seq in 18 CPU minutes). The logic is budgeted at 30k cells and the flow at 180 CPU minutes. The flow's own DRC and LVS are not relied on.
     - The flow bench prints cells, slack, violations and ``cpu_s``, and ``.ci/run`` prints the sum. Waits for the flow (``logic_cell_budget`` and the ``kresta:spec:logic_*`` rows).
   * - M8
     - Documents and tests said more than was run. Figures named no run or commit, the merge tests skipped without ngspice or the kit, ``.ci/run`` did not install ``patch``, sizing notes quoted decks and a script that are not kept, and the bias note claimed 1.6 V of Vce that a crossed corner exceeded.
     - major
     - A missing simulator or kit fails the merge tests, ``.ci/run`` installs ``patch`` with the build tools, and sizing figures without a kept deck were rerun from ``benches/unit`` or taken out. Every figure in the README and datasheet names its run and commit.
     - ``tests/test_merge.py`` (a missing ngspice and a missing kit fail), ``make test`` in ``.ci/run``, and the README and datasheet tables against the last clean-clone report.
   * - M9
     - ``make ami-eye`` read the eye while the coefficients still adapted (34.5 to 119 mV with the frequency offset alone), and the ``.ami`` defaults gave latency 1 against the logic's 2.
     - minor
     - The eye is read after the model's own convergence, and the ``.ami`` defaults equal the logic's.
     - ``make ami-eye`` at ±50 and ±200 ppm.
   * - M10
     - The bias block's vbn helper reached 1.591 V of Vce at fast and 1.602 V with fast transistors and slow passives in the adc bench, and the ladder reference's error amplifier left its diode-side HBT 0.33 V at slow.
     - minor
     - The helper's collector resistor went from 150 to 400 ohm, with a one-Vbe clamp across it so that the lane's operating point still converges at cold. The error amplifier's PMOS mirror at w=8u l=1u, which lowers its Vsg, gave its diode side 0.73 V or more, but the adc bench's operating point at slow then failed under KLU, so the mirror is back at w=4u l=2u and that half stays open (pending row review_m10_error_amplifier). A higher input common mode, as first proposed, would have lowered that Vce further. vbn moved by 0.2 mV or less and the tail currents by 0.13% or less.
     - ``benches/unit/bias.sp`` prints the helper's Vce at its lightest load and ``benches/unit/adc_thresholds.sp`` the diode side's, at every corner and at the crossings (``make crossed``): 1.48 V at most and 0.73 V at least. The adc bench reads ``vce_max_v`` 1.544 V at fast and 1.525 V with fast transistors and slow passives, both at the CTLE pair (helper 1.463 and 1.473 V), with worst threshold errors of 3.85 and 2.18 mV (schematic, commit be182c5, and the same at fast on b89b00a with the clamp). The lane bench solves its cold operating point with KLU on b89b00a.
   * - Q1
     - Unwrapping each word around the previous word's mean puts 255 compares, a phase sum and the reciprocal product in one cycle, about 10 ns at slow against 7.6 ns.
     - major
     - Each word is unwrapped around a prediction from two words back (that mean plus twice its slope), in the RTL and the model.
     - The flow's setup slack, and the logic bench's phase ramp and ±200 ppm cases. Waits for the reduced logic (``logic_cell_budget`` and the ``kresta:spec:logic_*`` rows).
   * - Q2
     - S_AVE over four adapting bits a word lags tri(p_near) at +200 ppm, and the early coefficients carry up to about 28 mV of bias.
     - major
     - S_AVE stays an average over every bit of the word.
     - ``converge_us`` and ``ber`` in the model bench, and the nearer-coefficient case in the logic bench. Waits for the reduced logic (``logic_cell_budget`` and the ``kresta:spec:logic_*`` rows).
   * - Q3
     - The lane's first word has no previous mean, so a start 0.25 UI from zero puts quarters 0 and 3 in the wrong bins with counted bits.
     - major
     - The RTL and the back end are primed with model words at the lane's start phase and offset.
     - The lane prints its first counted word's phase beside the model's. Waits for the reduced logic (``logic_cell_budget`` and the ``kresta:spec:logic_*`` rows).
   * - Q4
     - M1's larger mirror devices and 12 sink units add about 10 ps at the ladder ends, on top of the 7.7 ps pole already at the end taps.
     - major
     - Small cascodes between the ladder ends and the larger mirror devices.
     - The adc bench prints each tap's group delay at 8 GHz, within 1.5 ps of the centre tap. Waits for the threshold reference repair (``kresta:spec:threshold_mismatch``).
   * - Q5
     - The threshold budget's sum was 1.80 mV rms, not 1.74, ΔVbe mismatch grows to 2.13 mV sigma at 105 C, and 2.8 sigma is only about the median worst of 112 thresholds.
     - major
     - The budget is taken at 3.3 sigma with vbg within 0.25% and preamps and followers of 16 units, about 6.6 mV with the systematic part.
     - ``threshold_mismatch`` and a ladder-only mismatch deck. Waits for the threshold reference repair (``kresta:spec:threshold_mismatch``).
   * - Q6
     - The reduced logic's new parts (linear mean, table builders, pipeline registers) were not costed and bring it to about 45k cells, against about 30k that the flow can take.
     - major
     - kr_phase and one table builder are synthesised first, and the form is cut further by declared choices copied into the model.
     - The flow script's printed cell count. Waits for the reduced logic (``logic_cell_budget`` and the ``kresta:spec:logic_*`` rows).
   * - Q7
     - The CPU budget rested on one flow measurement and a schematic lane. Scaled linearly from kr_seq, 40k cells would cost about 317 CPU minutes in the flow.
     - major
     - With the flow settings of M7, kr_seq took 18 and kr_adapt 149 CPU minutes, so the logic is budgeted at 30k cells, the flow at 180 CPU minutes and the sign-off at 420. A quarter slice of the decision stage hardened once is the fallback.
     - Every bench's ``cpu_s`` and the sum printed by ``.ci/run``. Waits for the reduced logic and its flow (``logic_cell_budget`` and the ``kresta:spec:logic_*`` rows).
   * - Q8
     - If the outer tap keeps more than 1 mV of the previous sample, a comparator with 2 mV of memory of its own passes when judged at its tap.
     - minor
     - The small sample's level is set from the measured residual, so the tap difference is ∓1 mV at the aperture.
     - The adc bench's memory figure at every corner.
   * - Q9
     - With three quarters of the crossings at 0 and one quarter at 0.25 UI the linear and circular means differ by 0.011 UI, not 0.002 UI as the plan said.
     - minor
     - None in the design, because the offset is static and the model copies the estimator. The plan's sentence is corrected.
     - None needed.
   * - B1
     - The four-bin phase of a clean PRBS7 word (raised-cosine pulse, no noise) is off by up to 0.126 UI where the crossings sit on the sample instants, and a review probe of 1,600 words at ±200 ppm with 0.3 UIpp at 10 MHz, 10 mV of noise and 0.5 ps of random jitter held the decision phase within 0.137 and 0.126 UI of its centre (0.026 UI rms), against the 0.03 UI held-error budget. The exact circular mean of the same crossings is off by 0.121 UI, so the 3-bit crossing table sets most of it.
     - serious
     - None yet. Decisions stayed error-free in these runs.
     - The R7 held-phase test in ``tests/test_backend.py`` (listed miss, ``review_r7_held_phase`` in ``signoff/pending``).
   * - B2
     - Against the circular mean of the same crossings the four bins alone add 0.009 UI rms and 0.021 UI worst at 120 mV (0.029 UI worst at 160 mV).
     - minor
     - None. It falls within B1's figure.
     - As B1.
   * - B3
     - The bin lines move with bits 2..1 of the pair index, so a pattern whose period is a multiple of 8 UI gives every crossing the same shift, and the phase snaps towards a bin centre: 0.294 UI off on 11110000 with no noise, where the circular mean is 0.081 UI off. The PRBS7 rows are not affected.
     - serious
     - None yet.
     - ``test_phase_of_a_period_eight_pattern`` in ``tests/test_backend.py`` (listed miss, 0.286 UI worst over 32 start phases).
   * - B4
     - After a word without a phase of its own (a quiet word, or the first after reset), the next word took its slope against the held or reset mean, which tilted the quarters by up to 0.19 UI.
     - serious
     - The slope is zero unless the word before found a phase, in the RTL and the back end alike.
     - ``test_no_slope_after_a_word_without_a_phase`` in ``tests/test_backend.py``, and the RTL against the back end in ``tests/test_rtl.py`` and the logic bench.
   * - B5
     - The sum and the angle take three registers, not the plan's two, and unplaced at slow the angle stage arrives 0.04 ns late.
     - minor
     - Stage 3 adds no word of latency to the adaptation. The flow's timing judges the placed logic.
     - The flow's setup slack (``logic_setup_slack``).
   * - B6
     - The MIN_CROSSINGS register holds 1 to 511, but the back end took only 1 to 256, so the model could not copy every register setting.
     - minor
     - The back end takes 1 to 511.
     - ``test_min_crossings_takes_the_register_range`` in ``tests/test_backend.py``.
