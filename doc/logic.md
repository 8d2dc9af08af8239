# Logic

The logic takes the 250 MHz outputs of the CMOS demultiplexers, makes 768-bit words of 256 samples at 125 MHz and runs steps 1 to 7 of the back end on every word: crossings, per-quarter phase, speculative DFE, prefix resolution, slip, desired waveform and adaptation. The arithmetic is the C++ back end's (see the back-end model note), bit for bit, with its default configuration. The logic adds a PRBS7 checker, an APB3 register block and a bring-up sequencer. Every module is one file in `rtl/`.

| module | function |
|---|---|
| kr_top | reset synchronisers, capture on clk_250, the last 2:1 to the word on clk_125, the other modules |
| kr_phase | crossings and their phasor sums, CORDIC word mean, slope, PHI of each quarter, slip plan, slow averages |
| kr_dfe | interpolation, DFE level of each quarter, speculative decisions, Kogge-Stone resolution, packing, eye measure |
| kr_adapt | S_AVE, error sums by bin, the bin turn, the eight coefficients, eye measure, freeze and override |
| kr_prbs | self-synchronising PRBS7 checker with error and bit counters and polarity |
| kr_regs | APB3 registers |
| kr_seq | bring-up states |

## Capture and word

The demux_cmos outputs change just after the rising edge of the 250 MHz clock. kr_top therefore takes them on the falling edge of clk_250, half a period from either change, into a 384-bit register, and keeps the beat before it. On the rising edge of clk_125, which coincides with a rising edge of clk_250, the two beats become one word, the earlier beat in the lower half. Sample m of a word is code bits 3m+2..3m and x = 2c - 7. kr_top takes the samples in time order, so the fixed permutation of the deserialiser belongs ahead of it once the deser bench has set it.

Reset (rst_n, active low) is asserted asynchronously and released through a two-stage synchroniser in each domain, on the falling edge of clk_250 and on the rising edge of clk_125.

## Pipeline

A word passes four registers on clk_125 after the word register.

| stage | module | work |
|---|---|---|
| 1 | kr_phase | crossings of the 259 samples (three kept from the word before), cosine and sine sums, crossing count |
| 2 | kr_phase | CORDIC mean, slope, PHI of the four quarters, first slot of each quarter |
| 3 | kr_dfe | decisions, resolution, packed decision bus and count, eye measure |
| 4 | kr_adapt | error sums by bin, magnitude sum, eye measure (the bin turn and the S_AVE update follow in stages of their own) |

Each quarter is decided in 33 slots (bits n = 32q - 2 to 32q + 30). A slot that the slip plan leaves out carries the identity map through the prefix, so the resolution needs no shifting, and the packed bus is formed afterwards by a shift of 0 to 8 slots. The word carries 127 to 129 bits, and `decision_count` says how many.

A word moves on only when it is valid (enable set when it reached the word register), so gaps between words change nothing that the model would not change.

## Latency and adapting subset

One bit position a quarter adapts, bit n = 32q + 16 of quarter q, so a word has four adapting bits. The position sits inside the quarter, so its neighbours n - 1 and n + 1 are decided in the same quarter whatever the slip, and no term is carried into the next word. kr_adapt takes it as the parameter ADAPT_POSITION (1 to 29) and the model as `adapt_position`.

Each adapting bit gives at most one early term (bin i, when d[n] differs from d[n-1]) and one late term (bin i + 4, when d[n+1] differs from d[n]). The term e d[n-1] = 2^14 d[n-1] x - alpha[bin] + s S_AVE r is not formed bit by bit. Here s is the sign of the reference (+1 for an early term, and -d[n] d[n-1] for a late one) and r the reference ratio. Each bin instead keeps three sums over its terms:

| sum | per term | bins |
|---|---|---|
| codes | code of d[n-1] x (the sample code, or its complement when d[n-1] = -1) | all |
| count | 1 | all |
| ratios | s r in 1/256 | 0, 1, 6 and 7 (far reference), 4 and 5 as a count of signs |

The near reference has r = 256 and the far one r = round(256 min(f, 64 - f) / max(f, 64 - f)). Bins 0 and 1 always take the far early reference and bins 6 and 7 the far late one. Bins 2 and 3 take S_AVE with s = +1 for every term, so they keep no ratio sum.

At each word that reads alpha, one bin takes its turn (bin 0, 1, .. 7, 0, ..). Its sums are copied and cleared, and its update is formed from the copy:

u = 2^14 (2 codes - 7 count) - count alpha + floor(S_AVE / 256) ratios

with alpha as it stood at the copy and S_AVE, taken to 1/64 of a unit, after the last word in the copy. alpha then takes round(u / 2^mu_shift) and is clamped to ±(2^17 - 1). The copy, the products, the update and its shift take one word each, so the update reaches alpha four words after the copy. Both products are unsigned, because the ratio sum and alpha enter them offset by half their range (2^15 and 2^17) and the offsets are taken off in the update. Each product is held as two partial products.

- The copy holds exactly the words decided before the word that reads alpha, so L = 6: word k is decided with the terms of words up to k - 6. kr_adapt checks that LATENCY equals DECISION_STAGES plus 5. It supports one decision stage only, because with more the copy would depend on the gaps between words.
- Against the first reduced form, the error of a term now uses alpha as it stood at the copy rather than the alpha that decided the word, and one S_AVE serves every term of a copy. A bin's alpha changes only at its own turn, and S_AVE is a slow average of the signal.
- S_AVE still averages |x| at the nearer sample over every bit of the word, because four bits a word cannot follow the nearer phase at 200 ppm. Its update takes two words: the word's magnitude sum is registered, its difference from count S_AVE is formed at the next word, and S_AVE takes the difference at the word after. A freeze or an override drops the steps in progress.
- A freeze (CONTROL bit 1) holds alpha and S_AVE for every word that enters with it and clears the sums, the turn in progress and the S_AVE steps, as the model does. An override loads alpha[0..7] and S_AVE from their registers and clears the same state. It must be given while no word is in flight. The bin turn is kept in both cases.

The model copies this form exactly, including the order of the turns, the four words from copy to alpha, the two-word S_AVE update and the clearing on a freeze or an override. At the same mu each bin takes about eight times fewer updates than with the earlier stride of 4, so a coefficient's time constant grows from about 64 to about 500 words at 200 ppm. With the phase held, an adapting bin takes about two early updates a word.

The model bench (`signoff sim signoff/kresta.toml model --corner typical`, model, commit fff69f8) gave converge_us = 4.30 and ber_exponent = 30 with this form.

The eye measure is formed in kr_adapt, because the decision tables form no decision value. It takes the adapting bit of one quarter a word, quarters 0, 1, 2 and 3 in turn over the words that reach kr_adapt from reset, and counts it when |u - d[n-1] A| is under S_AVE/4. A comes from the coefficients that decided the word and S_AVE as it stood before the word. The comparison is narrow: the interpolation weight w is taken to 1/4 of a sample ((f + 8) >> 4, 0 to 4) and alpha to 1/16 of a unit (alpha >> 10). The distance (4 - w)(16 x0 - d[n-1] a_early) + w (16 x1 - d[n-1] a_late), in 1/64 of a unit, is compared with S_AVE >> 10. kr_adapt reports the count (0 or 1) with the word, and the model gives it as `eye_count`.

## Bring-up

The sequencer steps once for each word that leaves kr_adapt. A word has signal when S_AVE is at least 2 units (50 mV) and its crossing count lies between the floor and the ceiling. Eight words in a row with signal, or without, count as found or lost.

| state | code | leaves for |
|---|---|---|
| RESET | 0 | ACQUIRE on the next word while enable is set |
| ACQUIRE | 1 | ADAPT when the signal is found, NO_SIGNAL at the acquire time-out |
| ADAPT | 2 | LOCKED at the end of a window that passes, ADAPT_FAIL at the adapt time-out, ACQUIRE when the signal is lost |
| LOCKED | 3 | ACQUIRE when the signal is lost (adaptation continues) |
| NO_SIGNAL | 4 | ADAPT when the signal is found |
| ADAPT_FAIL | 5 | RESET only, by clearing enable or by a restart command |

A window of ADAPT passes when every bin that took an update in the window took at least `min_updates`, no coefficient moved more than `step_limit` from its value at the start of the window, and the eye measure summed over the window is at most `eye_limit`. The trained mask in STATUS holds the bins that reached `min_updates`. A channel beyond reach settles its coefficients but not its eye, so it ends in ADAPT_FAIL.

The per-bin checks are taken one bin a word, in turn. One word takes the bin's update count and the step of its coefficient from the snapshot, and the next word compares them with `min_updates` and `step_limit` and holds the verdict until the bin's next turn. A window's verdict is therefore up to eight words old for some bins, which is small against a window of hundreds of words. The window must be at least 9 words, so that every bin is checked in it. The update counters count every bin every word and saturate at 255, and the snapshot keeps alpha to 1/256 of a unit (alpha >> 6). `min_updates` must therefore be at most 255, and `step_limit` is used in steps of 64.

The defaults were rescaled for the four adapting bits a word, eight times fewer than before, and the eye measure's one bit a word. The figures below come from the model on commit fff69f8, fed the logic bench's link-model words and seeds, in 256-word windows from word 8.

| register | default | reason |
|---|---|---|
| window | 256 words | At 50 ppm without jitter the phase crosses the four early bins once every 78 words and stays about 20 words in each, so a window must be well over 98 words to see every bin. 256 words leave room for the bin that the window starts in. |
| min_updates | 8 | A visited bin takes 67 to 96 updates in a window on the 14 dB channel at ±50 and ±200 ppm, eight times fewer than with a stride of 4, so the earlier 64 was divided by 8. |
| eye_limit | 8 | The eye measure takes 256 bits a window. The 30 dB channel counts 20 to 33 a window (4,200 words) and the 14 dB channel 0 or 1 (1,000 and 1,600 words), so 8 separates them with room on both sides. |
| step_limit | 6144 (9.4 mV) | With about 500 words of time constant a coefficient still moves across a window while it settles and wanders by up to about 3,400 once settled. On the 14 dB channel the first window moved by 6,803 to 8,061 and the second by 4,511 to 4,980 at ±50 and ±200 ppm, so the limit rejects the first window and passes the second. |

## PRBS checker

Each decided bit, inverted when the polarity bit is set, is checked against b[n] = b[n-6] xor b[n-7], with the last seven bits of the word before as history. A word without a transition clears the lock, because the all-zero state satisfies the recursion. An unlocked checker locks on a word without errors. A word with more than 16 errors also clears the lock. While locked, the error and bit counters add each word's figures (the error counter saturates).

## Ports of kr_top

| port | direction | width | meaning |
|---|---|---|---|
| clk_250 | in | 1 | 250 MHz, data taken on its falling edge |
| clk_125 | in | 1 | 125 MHz, rising edge aligned with a rising edge of clk_250 |
| rst_n | in | 1 | asynchronous reset, active low |
| din | in | 384 | 128 codes of one beat, sample m in bits 3m+2..3m |
| psel, penable, pwrite | in | 1 | APB3, clocked by clk_125 |
| paddr | in | 8 | byte address |
| pwdata | in | 32 | |
| prdata | out | 32 | |
| pready | out | 1 | always 1 |
| pslverr | out | 1 | access to an unmapped address |
| decision_valid | out | 1 | a decided word on `decision` |
| decision | out | 129 | bit k is the word's k-th decision, 1 for +1 |
| decision_count | out | 8 | 127, 128 or 129 |
| state | out | 3 | sequencer state |
| prbs_lock | out | 1 | PRBS checker locked |

## Registers

Alpha and S_AVE read the live values. A write goes to the override value, which the override command loads.

| address | name | access | fields | reset |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | 0 enable, 1 freeze, 2 PRBS polarity | 0 |
| 0x04 | COMMAND | w | 0 load override, 1 restart sequencer, 2 clear PRBS counters | |
| 0x08 | STATUS | r | 2:0 state, 3 PRBS lock, 15:8 trained bins | |
| 0x0C | PHASE | r | 6:0 PHI of quarter 0 of the latest word (1/128 UI), 25:16 slow phase (1/1024 UI) | |
| 0x10 | S_AVE | rw | 16:0 Q.14 | 65536 (4 units) |
| 0x14 | SHIFTS | rw | 3:0 mu_shift (1..15), 11:8 save_shift (8..15); other values are ignored | 8, 10 |
| 0x18 | PHASE_OFFSET | rw | 9:0 signed, 1/1024 UI | 0 |
| 0x1C | MIN_CROSSINGS | rw | 8:0, fewer crossings hold the word mean | 8 |
| 0x20 + 4b | ALPHA[b] | rw | 17:0 signed Q.14, read sign-extended | 0 |
| 0x40 | PRBS_ERRORS | r | 31:0 | |
| 0x44, 0x48 | PRBS_BITS | r | bits 31:0, then 47:32 | |
| 0x4C | ACQUIRE_TIMEOUT | rw | 15:0 words | 2048 |
| 0x50 | ADAPT_TIMEOUT | rw | 15:0 words | 4096 |
| 0x54 | CROSSING_LIMITS | rw | 8:0 floor, 24:16 ceiling, crossings a word | 24, 100 |
| 0x58 | ADAPT_WINDOW | rw | 15:0 window (words, at least 9), 31:16 min_updates (at most 255) | 256, 8 |
| 0x5C | STEP_LIMIT | rw | 17:6 Q.14 in steps of 64 | 6144 (9.4 mV) |
| 0x60 | EYE_LIMIT | rw | 15:0 adapting bits a window | 8 |
| 0x64 | SLOW_CROSSINGS | r | 13:0 Q.4 crossings a word | |

The slow phase is one CORDIC step a clock on a snapshot of the slow averages, so it lags by at most 16 words. It serves only this register.

## Verification

The logic bench (`benches/logic/run.py`, run by sign-off as bench `logic`) drives kr_top through cocotb on Icarus and on Verilator. The words come from the link model (`kresta/linkmodel.py`): PRBS7 through a 14 dB skin-loss line behind a one-zero, two-pole CTLE, 5 mV rms of noise and 0.3 UIpp of sinusoidal jitter at 10 MHz unless the case says otherwise. In every case each word's decisions, PHI of the four quarters, alpha[0..7] and S_AVE are compared with the C++ back end fed the same words. Each comparison or case condition is one check, and `failures` counts the failed ones.

| case | simulator | words | condition besides the comparison |
|---|---|---|---|
| reset with unknown inputs | Icarus | 4 | every input X until reset, then no output X or Z in 9 cycles, a run and six register reads |
| short closed loop, override and freeze | Icarus, Verilator | 24 + 8 | override read back, frozen words decided with the loaded alpha |
| +200 ppm, -200 ppm | Verilator | 1000 each | LOCKED in the first 750 words and held, no bit errors after lock, PRBS checker without errors over the last 250 words |
| 30 dB channel | Verilator | 4200 | ends in ADAPT_FAIL, never LOCKED |
| idle line | Verilator | 2100 | ends in NO_SIGNAL, never ADAPT |
| +50 ppm, -50 ppm | Verilator | 1600 each | LOCKED with all eight bins trained |
| 10 us loss of signal | Verilator | 3400 | LOCKED before the gap, ACQUIRE first after it, LOCKED at the end, no NO_SIGNAL or ADAPT_FAIL |
| phase ramp of 0.1 UI a word | Verilator | 400 | mean quarter step 2.9 to 3.5 of 1/128 UI, every step 1 to 6, no bit errors after word 200 |
| nearer coefficient (R2) | Verilator | 4 x 1200 | raised-cosine pulse, 0 ppm, 20 mV rms, early sample at the centre of each bin, nearer alpha within 5 mV of h1(p) |

The 30 dB case raises the front end's gain until its pulse peaks as high as the 14 dB one (135 mV). With the gain of the 14 dB case its S_AVE stays under 2 units and the sequencer rightly reports NO_SIGNAL.

The nearer-coefficient case runs 1,200 words a bin, because with the phase held an adapting bin takes about two early updates a word. After 300 words bin 2 was still 5.2 mV short of h1(p), and after 600 words every bin was within 1.9 mV (model, same words).

We ran the bench with `signoff sim signoff/kresta.toml logic` (RTL, no corner, commit fff69f8). It printed failures = 0 and unknown_outputs = 0 and took 121 CPU s, both simulator builds included. Every compared word agreed with the model: 20,132 words on Verilator and 32 on Icarus.

| case | result |
|---|---|
| +200 ppm, -200 ppm | LOCKED at word 520 (4.2 us) in both, no bit errors after lock, 32,121 and 32,134 PRBS bits without error |
| 30 dB channel | ADAPT from word 8, ADAPT_FAIL at word 4104 at the 4096-word time-out |
| idle line | NO_SIGNAL at the 2048-word time-out, never ADAPT |
| +50 ppm, -50 ppm | LOCKED at word 520 in both, all eight bins trained |
| 10 us loss of signal | LOCKED before the gap, ACQUIRE first after it, LOCKED again at the end |
| phase ramp | mean quarter step 3.20 of 1/128 UI, no bit errors |
| nearer coefficient | alpha minus h1(p) from -0.9 to +0.8 mV over the four bins |

With the DFE's hypotheses swapped (fault `dfe_hypotheses_swapped`, run on a patched copy by the bench script, on the first form with a stride of 4), the bench counted 17,018 failed checks, in the 30 dB, idle, -50 ppm, loss-of-signal and nearer-coefficient cases. The ±200 ppm loops alone do not see that fault, because on this channel d+ and d- agree on every bit. A copy whose decision count has no reset makes the Icarus case report one unknown output (`tests/test_logic_bench.py`). With a 16-word adapt window and `min_updates` of 8 the logic locks at +50 ppm at word 104 with bins 2, 3, 6 and 7 untrained (`tests/test_rtl.py`, commit fff69f8), so the ±50 ppm case can fail.

## Verilator decider

`make rtl` builds `build/rtl/libkresta_rtl.so` from the RTL and `rtl/verilator/kr_harness.cpp`. `kresta/rtl.py` drives it through the same 250 MHz inputs and APB port: `adapt(x)` adapts from reset on words of samples and returns alpha[0..7] and S_AVE, and `decide(x, alpha, s_ave)` loads the coefficients by override, freezes them and returns the decisions and decision values y[n] = u[n] - d[n-1] A[n] in Q.20. `tests/test_rtl.py` compares both with the C++ back end at ±200 ppm.

## Size

Each module was synthesised alone by Yosys (`read_slang`, then `synth -flatten`) to generic cells. The default ABC script did not finish kr_phase within 25 minutes, so kr_phase was mapped with a short script (`strash; dc2; map`), which gave 20% more cells than the default on kr_dfe (59,906 against 50,034).

| module | cells | flip-flops |
|---|---|---|
| kr_phase | 81,054 (short script), about 68,000 scaled to the default | 1,852 |
| kr_dfe | 50,034 | 1,233 |
| kr_adapt | 29,760 | 584 |
| kr_seq | 4,657 | 339 |
| kr_prbs | 2,545 | 89 |
| kr_regs | 1,561 | 310 |
| kr_top's own registers | 1,566 | 1,566 |

The logic comes to about 158,000 generic cells, six times the 25k budget. Mapped to the kit's typical library, kr_adapt takes 25,761 cells (0.87 of its generic count), so the kit count is near 140,000. The word-wide steps set the size:

- kr_phase forms 256 crossing terms and two 256-term sums, and runs a 14-step CORDIC on 34-bit values within one word.
- kr_dfe decides 132 slots a word, each with a product, two comparisons and a share of the prefix.
- kr_adapt sums |x| over every bit for S_AVE and rounds and clamps eight accumulators by a variable shift.

Meeting the budget needs a smaller form of these steps, copied into the model, and this is listed as open. The timing of the coefficient loop and the flow are not run yet.

### Adaptation and sequencer in the reduced form

kr_adapt and kr_seq were synthesised alone with `yosys -p "read_slang --top MOD rtl/MOD.sv; synth -top MOD -flatten; abc -liberty sg13g2_stdcell_typ_1p20V_25C.lib; stat"`, kr_adapt on commit fff69f8 and kr_seq on commit c4a30ec (unchanged since). The count includes the flip-flops. Copies of kr_adapt with one part taken out split its count.

| module | cells | flip-flops |
|---|---|---|
| kr_adapt | 9,995 | 827 |
| kr_seq | 1,611 | 279 |

| part of kr_adapt | cells |
|---|---|
| bin sums, the turn's copy, products, update and shift, landing in alpha | 5,121 |
| of which the S_AVE and ratio products | 774 |
| of which the count and alpha products | 700 |
| S_AVE magnitude sum over every bit | 2,507 |
| eye measure | 294 |
| the rest (alpha, the word report, the S_AVE update, quarter settings, update counts) | 2,073 |

kr_adapt is still far over the 3,000 cells that the plan gave it, and about 6,000 cells over the share that the 30,000-cell budget leaves once kr_phase and kr_dfe are counted. The first reduced form took 19,896 cells (commit 5510531). The magnitude sum adds 128 two-bit values, and the bin sums route each quarter's terms into the bin that its phase selects. Neither shrinks much without changing what S_AVE or the bins measure.

For timing, each module was mapped the same way with `dfflibmap` and `abc` against the slow library (1.08 V, 125 C), once as above and once with `abc -constr`, which lets ABC buffer and size against a `sg13g2_buf_1` driver and a 10 fF load. OpenSTA read each netlist with an 8 ns clock and `set_timing_derate -early 0.95` and `-late 1.05` and reported the worst register-to-register path. The netlists are unplaced and have no wire load, so the figures are only a guide.

| module | worst slack, no buffering | worst slack, ABC buffering |
|---|---|---|
| kr_adapt | +0.31 ns (eye measure) | +0.69 ns |
| kr_seq | -1.80 ns (window restart) | +3.47 ns |

kr_seq misses without buffering only through the window restart, a single net from one gate to about 250 flip-flop enables. The first reduced form's kr_seq (commit 5510531) read -2.92 ns without buffering and +0.60 ns with it, so its 10.70 ns path was that net as well. The flow's repair step buffers such a net.

The bin turn was given stages of its own to reach 8 ns: the copy, the partial products, the update and its shift each take a word, and the S_AVE update takes two words. Without them the update from the accumulator into alpha took 17.56 ns (commit 5510531).
