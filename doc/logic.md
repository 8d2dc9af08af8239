# Logic

The logic takes the 250 MHz outputs of the CMOS demultiplexers, makes 768-bit words of 256 samples at 125 MHz and runs steps 1 to 7 of the back end on every word: crossings, per-quarter phase, speculative DFE, prefix resolution, slip, desired waveform and adaptation. The arithmetic is the C++ back end's (see the back-end model note), bit for bit, with its default configuration. The logic adds a PRBS7 checker, an APB3 register block and a bring-up sequencer. Every module is one file in `rtl/`.

| module | function |
|---|---|
| kr_top | reset synchronisers, capture on clk_250, the last 2:1 to the word on clk_125, the other modules |
| kr_phase | crossing bins, word phase from the bins' phasor, slope, PHI of each quarter, slip plan, slow average |
| kr_dfe | decision tables of each quarter, speculative decisions, Sklansky resolution, packing |
| kr_adapt | S_AVE, error sums by bin, the bin turn, the eight coefficients, eye measure, freeze and override |
| kr_prbs | self-synchronising PRBS7 checker with error and bit counters and polarity |
| kr_regs | APB3 registers |
| kr_seq | bring-up states |

## Capture and word

The demux_cmos outputs change just after the rising edge of the 250 MHz clock. kr_top therefore takes them on the falling edge of clk_250, half a period from either change, into a 384-bit register, and keeps the beat before it. On the rising edge of clk_125, which coincides with a rising edge of clk_250, the two beats become one word, the earlier beat in the lower half. Sample m of a word is code bits 3m+2..3m and x = 2c - 7. kr_top takes the samples in time order, so the fixed permutation of the deserialiser belongs ahead of it once the deser bench has set it.

Reset (rst_n, active low) is asserted asynchronously and released through a two-stage synchroniser in each domain, on the falling edge of clk_250 and on the rising edge of clk_125.

## Pipeline

A word passes six registers on clk_125 after the word register.

| stage | module | work |
|---|---|---|
| 1 | kr_phase | crossings of the 259 samples (three kept from the word before), counted in four quarter-UI bins |
| 2 | kr_phase | octant and ratio slice of the bins' phasor |
| 3 | kr_phase | angle, word mean, slope, PHI of the four quarters, first slot of each quarter |
| 4 | kr_dfe | bin, fraction, DFE level and decision table of each quarter |
| 5 | kr_dfe | speculative decisions, resolution, decision count |
| 6 | kr_adapt | error sums by bin, magnitude sum, eye measure (the bin turn and the S_AVE update follow in stages of their own) |
| 6 | kr_dfe | packed decision bus, beside kr_adapt's stage 6 |

kr_adapt reads no sample of the decided word. While a word sits in kr_dfe's table stage, kr_adapt takes from it what the adaptation needs (the two samples of each adapting bit, the quarter's bin and far ratio, the magnitude sum over the word, and the eye measure's u and A) and registers these 97 bits beside the decision stage. They load on every clock, so they hold the word's values whenever the decided word is valid.

Each quarter is decided in 33 slots (bits n = 32q - 2 to 32q + 30). A slot that the slip plan leaves out carries the identity map through the prefix, so the resolution needs no shifting, and the packed bus is formed afterwards by a shift of 0 to 8 slots. The word carries 127 to 129 bits, and `decision_count` says how many.

A word moves on only when it is valid (enable set when it reached the word register). Every stage, the adaptation included, gives the same results whether or not words arrive back to back.

## Phase

The word's phase is the angle of a phasor formed from its crossings, counted in four bins of a quarter UI, in 1/1024 UI.

- A pair of samples (x[m], x[m+1]) of opposite sign is a crossing. Pair m = -1 (the last sample of the word before) counts once a word has gone before.
- The crossing lies at tau = 64 a / (a + b) of 1/128 UI after the pair's first sample, with a and b the two magnitudes. An even pair covers 0 to 1/2 UI and an odd pair 1/2 to 1 UI. The bins are centred on 1/8, 3/8, 5/8 and 7/8 UI.
- The lines between bins move with the pair, by d = -12, -4, 4 or 12 of 1/128 UI for bits 2..1 of m. An even pair goes to bin 3 when tau < d, to bin 2 when tau is at least 64 + d, to bin 1 when tau is at least 32 + d, and otherwise to bin 0. An odd pair does the same with the bins raised by two. Each comparison is exact on the magnitudes, so a pair's bin is a fixed function of its six code bits.
- Stage 1 counts each bin with one count of masked bits. Stage 2 forms u = n0 - n2 and v = n1 - n3, folds the phasor into the first octant by their signs and by which magnitude is larger, and places the smaller magnitude s over the larger l in one of 16 slices (the number of i = 1..15 with 16 s >= i l). Stage 3 reads the slice's angle, floor(1024 atan((r + 1/2) / 16) / 2 pi), from a 16-entry table, unfolds it and adds 1/8 UI, because bin 0 lies on the u axis.
- Each angle stands for the middle of its 1/1024 UI step, so every unfolding step is a bit inversion (255 - a, 511 - a, 1023 - a) and needs no adder.
- With fewer crossings than MIN_CROSSINGS, or with u = v = 0, the word keeps the previous mean and a slope of zero. Otherwise the slope is the change from the previous word's mean, wrapped to half a UI, and zero unless that word found a phase of its own (so the first word after reset, or after a quiet word, takes no slope).
- Quarter q takes mean + offset + slope (2q - 3) / 8, rounded to 1/128 UI, as its PHI. The first slot of each quarter follows from the wrap of PHI between quarters as before.

The angle needs no prediction, so no word depends on the mean of the word before it until the slope, and a wrong mean cannot pull the next word's crossings after it. The moving bin lines spread a clean crossing that sits between two bin centres over both bins, so the angle moves smoothly between centres instead of in quarter-UI steps. With fixed lines the held-phase run on the raised-cosine pulse (R7) read 0.121 UI worst and 0.034 UI rms at +200 ppm, against 0.092 and 0.028 UI with the moving lines (C++ back end with the reciprocal and arctangent table of commit 092f103). The ratio slices of the form built give 0.100 and 0.028 UI.

The model bench gave these figures with the four-bin form built (`signoff sim signoff/kresta.toml model --corner CORNER`, model with the schematic front end, commit 9610be0). The linear mean gave 2.01 and 3.29 at slow and cold on the same bench, and the first form with phasor sums and a CORDIC 7.36 at slow. The angle from the reciprocal product and arctangent table (commit 092f103) gave the same BER figures, with 463, 6, 6 and 0 ch18 errors.

| corner | ber_exponent | worst decision phase, +200 / -200 ppm | converge_us | ch18 errors (stretch) |
|---|---|---|---|---|
| slow | 8.06 | 0.366 / 0.330 UI | 13.7 | 404 |
| cold | 30 | 0.228 / 0.209 UI | 4.68 | 6 |
| typical | 30 | 0.203 / 0.191 UI | 4.42 | 7 |
| fast | 30 | 0.198 / 0.185 UI | 3.25 | 0 |

At slow the decision phase sits 0.19 UI from the eye centre on average, and the word mean's error moves by about ±0.05 UI with the true phase modulo half a UI (largest when the crossings fall on the sample instants). That ripple comes from reading crossings off 3-bit codes, and it is as large as the word-to-word noise (0.049 UI rms). These two figures come from the bins taken again in Python with an exact arctangent, on the sample codes that the model bench's slow run at +200 ppm fed the back end.

The slow phase is a first-order average of the word means with a gain of 1/16, taken on the change from the average wrapped to half a UI.

### Why the linear mean was replaced

The earlier form took the linear mean of the crossing phases, each unwrapped into the UI centred on a prediction from two words back (that word's mean plus twice its slope). On the model bench it slipped at slow and cold under 0.3 UIpp at 10 MHz with ±200 ppm (ber_exponent 2.01 and 3.29, worst decision phase 0.500 UI). The cause is a loop through the unwrap:

- At slow the crossings of a word spread about ±0.3 UI around their centre (0.116 UI rms against the true phase, read in Python on the sample codes of a model run at slow, +200 ppm), so only about 0.2 UI is left between the spread and the unwrap boundary.
- The prediction misses the true phase by up to 3 times the phase's second difference, 0.11 UI at 10 MHz, plus the mean's noise scaled by about 3.6 (three times the mean of word k-2 less twice that of word k-3).
- A crossing beyond the boundary moves by a whole UI, towards the prediction. The mean then follows the prediction's error, the slope carries it into the next prediction, and the phase walks off by half a UI.

This loop was worked out from the figures above. It was not shown by a run with an ideal prediction.

We kept the cost in mind when choosing the replacement. Four bins need four counts of masked bits in stage 1, against the earlier carry-save sum of 256 five-bit terms and two 256-input counts, and 30 comparisons of the magnitudes replace the division. The slice is found for both orders of the magnitudes and picked afterwards, so that the comparison of the magnitudes stays out of the longest path. The slope and the choice between the new and the held mean moved to stage 3, which has room for them.

## Decision

Stage 4 builds one table for each quarter. With f the quarter's fraction and A = (64 - f) alpha[i] + f alpha[i+4] its DFE level, the table holds for each early code c0 the lowest late code c1 at which u = (64 - f) x0 + f x1 reaches A, or 8 if none does (the row bound). Since u rises with the late code, d+ is +1 exactly when c1 is at least that bound. u rises with the early code as well, so the table can also be read by columns: for each late code, the lowest early code at which u reaches A (the column bound). The comparison is made with u in units of 1/64 x and A rounded up to that unit, which is exact, ties included.

d- is read from the same table mirrored: d-(c0, c1) is the inverse of d+(7 - c0, 7 - c1). This equals the product form except for a u exactly at -A, which decides -1 (the product form gave +1).

The builders share what depends only on alpha. A quarter in bin i has a lead 64 - f = 16i + r with r from 0 to 15, so A = 64 alpha[i+4] - (16i + r)(alpha[i+4] - alpha[i]). The level at r = 0 (with the rounding constant) and three times the slope are formed once for each bin, and a quarter subtracts two multiples of the slope selected by the two-bit digits of r. The bounds are counted along the 15 diagonals d = c1 - c0 of the table, on which u = 128 c0 - 448 + 2 f d steps by 128. One subtraction a diagonal gives (2 f d - A - 64) >>> 7, with A in units of 1/64 x, and u < A exactly when that value is below 3 - c0. Each row and each column of cells below the level is then a run from code 0, and its bound is the length of the run. A quarter keeps eight bounds, the row bounds when its offset is 1 and the column bounds otherwise.

Stage 5 decides each quarter in 34 units. Unit j holds samples 2j - 1 to 2j + 1 of the quarter, and its middle sample is fixed whatever the offset:

- With offset 1 the middle sample is the early one. It selects a row bound, and the sample after it is compared with that bound.
- With offset 0 the middle sample is the late one. It selects a column bound, and the sample before it is compared with that bound.
- Offset 2 is read as offset 0, and slot j takes unit j + 1. Unit 33 serves only this case.

d- reads the bound at code 7 - m for a middle code m and compares it with 7 less the other code, which is the mirrored table without a second set of bounds. No slot shifts its samples by the offset, and each unit picks only the other sample (three bits) and, for offset 2, its map (two bits). Each group of eight or nine units reads its own copy of the quarter's offset register, and the copies carry a keep attribute so that synthesis does not merge them. The slot maps are resolved by a Sklansky prefix over the 132 slots with the previous word's last decision as carry-in.

The packing has a stage of its own. Stage 5 registers the resolved slots (`out_slots`) with the count of decisions (`out_count`) for kr_adapt, and the next clock loads the packed bus and its count into `decision` and `decision_count` with `decision_valid`. kr_adapt thus sees the word at the same clock as before, and L is unchanged. The bus and the PRBS checker see it one clock later.

Registers that only carry a word (codes, PHI, first slots, offsets, bounds, crossings, alpha, the resolved slots and their count) load on every clock without reset, and their readers look at them only while the stage's valid is set. The valid bits, the carry-in, and the decision bus and count, which leave the logic, keep their reset and load only with a word, so that `decision` is never unknown after reset whatever the stages ahead of it hold.

The table stage passes on the coefficients that each word read. The bench's alpha after word k is the set that word k + 1 read as it entered stage 4, or the live set if no word followed, which is what the model reports after word k. kr_adapt's own alpha may already hold a later update by then.

## Latency and adapting subset

One bit position a quarter adapts, bit n = 32q + 16 of quarter q, so a word has four adapting bits. The position sits inside the quarter, so its neighbours n - 1 and n + 1 are decided in the same quarter whatever the slip, and no term is carried into the next word. kr_adapt takes it as the parameter ADAPT_POSITION (1 to 29) and the model as `adapt_position`. The `.ami` defaults carry the same position and L = 7.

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

- Word k reads alpha as it enters the table stage, and two decision stages lie between that stage and kr_adapt, so the copy taken at word k holds the terms of words up to k - 2. Word k is therefore decided with the terms of words up to k - 7, and L = 7. kr_top sets DECISION_STAGES = 2 and LATENCY = DECISION_STAGES + 5, and kr_adapt checks that relation.
- When the words are not back to back, word k - 1 can reach kr_adapt before word k reads alpha, or at the same clock. kr_adapt counts the words that have read alpha and not yet arrived, so it knows when the arriving word is the latest one to have read alpha. That word's terms of the bin in turn are then held apart, or loaded straight into the cleared bin, and join the bin's next turn. The copy therefore holds words up to k - 2 however the words are spaced, which is how the model defines L.
- Against the first reduced form, the error of a term now uses alpha as it stood at the copy rather than the alpha that decided the word, and one S_AVE serves every term of a copy. A bin's alpha changes only at its own turn, and S_AVE is a slow average of the signal.
- S_AVE still averages |x| at the nearer sample over every bit of the word, because four bits a word cannot follow the nearer phase at 200 ppm. Its update takes two words: the word's magnitude sum is registered, its difference from count S_AVE is formed at the next word, and S_AVE takes the difference at the word after. A freeze or an override drops the steps in progress.
- A freeze (CONTROL bit 1) holds alpha and S_AVE for every word that enters with it and clears the sums, the turns in progress and the S_AVE steps, as the model does. The terms of words that read alpha before the frozen word and are still in the decision stages are dropped when they arrive, because the model clears the words it has not yet taken. An override loads alpha[0..7] and S_AVE from their registers and clears the same state. It must be given while no word is in flight, since a word that arrives after it would still update S_AVE. The bin order is kept in both cases.

The model copies this form exactly, including the order of the turns, the four words from copy to alpha, the two-word S_AVE update and the clearing on a freeze or an override. At the same mu each bin takes about eight times fewer updates than with the earlier stride of 4, so a coefficient's time constant grows from about 64 to about 500 words at 200 ppm. With the phase held, an adapting bin takes about two early updates a word.

The model bench gave converge_us = 3.85 and ber_exponent = 30 with this form and L = 7 (`signoff sim signoff/kresta.toml model --corner typical`, model with the schematic front end, commit 7510694).

The eye measure is formed in kr_adapt, because the decision tables form no decision value. It takes the adapting bit of one quarter a word, quarters 0, 1, 2 and 3 in turn over the words that reach kr_adapt from reset, and counts it when |u - d[n-1] A| is under S_AVE/4. A comes from the coefficients that decided the word and S_AVE as it stood before the word. The comparison is narrow: the interpolation weight w is taken to 1/4 of a sample ((f + 8) >> 4, 0 to 4) and alpha to 1/16 of a unit (alpha >> 10). The distance (4 - w)(16 x0 - d[n-1] a_early) + w (16 x1 - d[n-1] a_late), in 1/64 of a unit, is compared with S_AVE >> 10. kr_adapt reports the count (0 or 1) with the word, and the model gives it as `eye_count`. An earlier form also counted slot 18 of every quarter in kr_dfe, up to four bits a word. Only the measure in kr_adapt is kept, because the sequencer's `eye_limit` was scaled for its count.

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

Each decided bit, inverted when the polarity bit is set, is checked against b[n] = b[n-6] xor b[n-7], with the last seven bits of the word before as history. A word without a transition clears the lock, because the all-zero state satisfies the recursion. An unlocked checker locks on a word without errors. A word with more than 16 errors also clears the lock. While locked, the error and bit counters add each word's figures (the error counter saturates). The word's error count, its transition flag and its bit count are registered first, and the lock and the counters act on them one clock later, so the count tree and the lock update are separate register-to-register paths.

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
| decision_valid | out | 1 | a decided word on `decision`, one clock after kr_adapt takes it |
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

The slow phase is the average of the word means described under Phase. It serves only this register.

## Verification

The logic bench (`benches/logic/run.py`, run by sign-off as bench `logic`) drives kr_top through cocotb on Icarus and on Verilator. The words come from the link model (`kresta/linkmodel.py`): PRBS7 through a 14 dB skin-loss line behind a one-zero, two-pole CTLE, 5 mV rms of noise and 0.3 UIpp of sinusoidal jitter at 10 MHz unless the case says otherwise. In every case each word's decisions, PHI of the four quarters, alpha[0..7] and S_AVE are compared with the C++ back end fed the same words. Each comparison or case condition is one check, and `failures` counts the failed ones.

| case | simulator | words | condition besides the comparison |
|---|---|---|---|
| reset with unknown inputs | Icarus | 4 | every input X until reset, then no output X or Z in 9 cycles, a run and six register reads |
| short closed loop, override and freeze | Icarus, Verilator | 24 + 8 | override read back, frozen words decided with the loaded alpha |
| paused words | Verilator | 240 | enable off for 2, 3 or 5 clocks after words 37, 63, 100, 141 and 182 |
| +200 ppm, -200 ppm | Verilator | 1000 each | LOCKED in the first 750 words and held, no bit errors after lock, PRBS checker without errors over the last 250 words |
| 30 dB channel | Verilator | 4200 | ends in ADAPT_FAIL, never LOCKED |
| idle line | Verilator | 2100 | ends in NO_SIGNAL, never ADAPT |
| +50 ppm, -50 ppm | Verilator | 1600 each | LOCKED with all eight bins trained |
| 10 us loss of signal | Verilator | 3400 | LOCKED before the gap, ACQUIRE first after it, LOCKED at the end, no NO_SIGNAL or ADAPT_FAIL |
| phase ramp of 0.1 UI a word | Verilator | 400 | mean quarter step 2.9 to 3.5 of 1/128 UI, every step 1 to 6, no bit errors after word 200 |
| nearer coefficient (R2) | Verilator | 4 x 1200 | raised-cosine pulse, 0 ppm, 20 mV rms, early sample at the centre of each bin, nearer alpha within 5 mV of h1(p) |

The 30 dB case raises the front end's gain until its pulse peaks as high as the 14 dB one (135 mV). With the gain of the 14 dB case its S_AVE stays under 2 units and the sequencer rightly reports NO_SIGNAL.

The phase ramp's steps are judged from word 3, which leaves out the first words after reset, whose slope has no history.

The nearer-coefficient case runs 1,200 words a bin, because with the phase held an adapting bin takes about two early updates a word. After 300 words bin 2 was still 5.2 mV short of h1(p), and after 600 words every bin was within 1.9 mV (model, same words).

The paused-words case switches enable off for two, three or five clocks after five of its words. APB writes cannot make a pause of one clock, so the case exercises the held terms but not a word that arrives at the clock at which the next one reads alpha. With the held terms left out, the case counted 198 failed checks, from word 57 on.

We ran the bench with `signoff sim signoff/kresta.toml logic` (RTL, no corner) on commit e7782e3. It printed failures = 0 and unknown_outputs = 0 and took 100 CPU s, both simulator builds included. Every compared word agreed with the model: 20,372 words on Verilator and 32 on Icarus.

With the four-bin kr_phase the bench printed failures = 0 and unknown_outputs = 0 again (`signoff sim signoff/kresta.toml logic`, RTL, commit 9610be0, 105.9 CPU s). The table below is from commit e7782e3.

| case | result |
|---|---|
| +200 ppm, -200 ppm | LOCKED at word 520 (4.2 us) in both, no bit errors after lock, 32,505 and 32,518 PRBS bits without error |
| 30 dB channel | ADAPT_FAIL at word 4104 at the 4096-word time-out, never LOCKED |
| idle line | NO_SIGNAL, never ADAPT |
| +50 ppm, -50 ppm | LOCKED at word 520 in both, all eight bins trained |
| 10 us loss of signal | LOCKED before the gap, ACQUIRE first after it, LOCKED again at the end |
| phase ramp | mean quarter step 3.20 of 1/128 UI, every step from word 3 within 1 to 6, no bit errors |
| nearer coefficient | alpha minus h1(p) from -0.83 to +0.74 mV over the four bins |
| paused words | 240 words, every one equal to the model |

With the DFE's hypotheses swapped (fault `dfe_hypotheses_swapped`, the patch applied to a copy of commit 326061f and the bench script run there by hand), the bench counted 15,833 failed checks, in the short closed loop (on both simulators), 30 dB, -50 ppm, loss-of-signal and nearer-coefficient cases. The ±200 ppm loops alone do not see that fault, because on this channel d+ and d- agree on every bit. A copy whose decision count has no reset makes the Icarus case report one unknown output (`tests/test_logic_bench.py`). With a 16-word adapt window and `min_updates` of 8 the logic locks at +50 ppm at word 104 with bins 2, 3, 6 and 7 untrained (`tests/test_rtl.py`, commit fff69f8), so the ±50 ppm case can fail.


## Verilator decider

`make rtl` builds `build/rtl/libkresta_rtl.so` from the RTL and `rtl/verilator/kr_harness.cpp`. `kresta/rtl.py` drives it through the same 250 MHz inputs and APB port: `adapt(x)` adapts from reset on words of samples and returns alpha[0..7] and S_AVE, and `decide(x, alpha, s_ave)` loads the coefficients by override, freezes them and returns the RTL's decisions with the decision values y[n] = u[n] - d[n-1] A[n] in Q.20. The decision tables form no u for most bits, so `decide` runs the C++ back end on the same words with the same coefficients and phase offset, checks that its PHI and decisions equal the RTL's for every word (it raises otherwise), and takes the values from it. `tests/test_rtl.py` compares the RTL with the C++ back end at ±200 ppm.

The lane bench ran once on the joined logic, at typical (`signoff sim signoff/kresta.toml lane --corner typical`, commit e7782e3, extracted front end with the other cells from their schematics). It decided 240 bits without error with an inner eye of 90.08 mV, against 90.78 mV from the AMI model (0.77%), and took 1,093 CPU s. The first counted word's PHI was 82 83 84 85 from the RTL against 80 80 81 81 from the model, in 1/128 UI. The coefficients that the RTL found on the link model's words were 3.4, 17.7, 27.3, 15.5, 14.2, 9.1, 5.1 and -0.5 mV with S_AVE at 122.5 mV. The eye is about 22 mV below the 111.68 mV that the earlier adaptation (every fourth bit adapting) gave offline on saved codes of an earlier run, and the cause has not been isolated. The other corners have not been run with this form.

The lane primes the RTL with 24 model words ahead of its first captured word. They are made on the pulse of the first sample's centre comparator tap, because the aperture is measured on that tap, they lead the lane's words by a whole number of UI, and their samples continue without a gap into the lane's first sample. The AMI model in the lane's comparison is primed from the same history: its wave carries the model words' PRBS bits ahead of the lane's bit 0, so that its samples meet them at the same phases, and its decisions of them are dropped. Fewer words left the unwrap's reset transient in the first lane word at slow (see the failure notes).

| corner | run | RTL eye (mV) | AMI eye (mV) | ami_eye_error_pct |
|---|---|---|---|---|
| fast | lane bench, commit 3d74a15 (eight words on the ADC input's pulse, shifted by the tap's lag) | 142.55 | 142.55 | 0.00 |
| slow | lane bench, commit 3d74a15 | 52.52 | -124.69 (20 errors) | 337.44 |
| fast | saved codes and ac sweep of the fast run, decided again on commit 4ccfdfc | 142.55 | 142.55 | 0.00 |
| slow | saved codes and ac sweep of the slow run, decided again on commit 4ccfdfc | 64.43 | 65.31 | 1.36 |

The runs are `signoff sim signoff/kresta.toml lane --corner CORNER` with the extracted front end and the other cells from their schematics, and every eye comes from the RTL's decisions or the AMI model. The lane has not been run on commit 4ccfdfc, and typical and cold have not been run with the primed comparison.

## Size

We count cells as the budget does: each module alone through Yosys (`read_slang`, `synth -flatten`) and `abc -liberty` against the kit's typical library (sg13g2_stdcell_typ_1p20V_25C), with `stat` giving the total. Flip-flops stay Yosys cells in that count and are given separately. The budget for the whole logic is 30,000 cells.

The logic as built counts 45,999 cells in the flow bench's count of kr_top (clean-clone run on commit 8c4cbe0), against the budget of 30,000. The same count gave 42,056 on commit dd35ebc, before kr_adapt summed both parities of the magnitude sum, although kr_adapt alone grew by only 569 cells with that change. By module, each counted alone:

| module | cells | flip-flops | commit |
|---|---|---|---|
| kr_phase | 10,559 | 2,494 | 9610be0 |
| kr_dfe | 15,088 | 1,420 | 01c3d6e |
| kr_adapt | 11,210 | 892 | 0af507f |
| kr_seq | 1,506 | | 6e26794 |
| kr_prbs | 1,436 | | 6e26794 |
| kr_regs | 990 | | 6e26794 |
| kr_top's own registers | 1,839 | 1,695 | dee5cbe |

The tables below give the forms tried on the way, in the order they were built.

| module | form | cells | flip-flops | commit |
|---|---|---|---|---|
| kr_phase | full pairs, 6-bit tau, terms added under their crossing condition | ABC did not finish in 14.5 CPU minutes | | first draft, not committed |
| kr_phase | half the pairs, 4-bit tau, terms added under their crossing condition | 18,230 | 2,510 | first draft, not committed |
| kr_phase | half the pairs, 4-bit tau, masked terms in one sum | 13,872 | 2,510 | bd2ec20 |
| kr_phase | every pair, 4-bit tau, masked terms in one sum | not counted (ABC did not finish) | 2,516 | 6c7fc4b |
| kr_phase | four crossing bins, reciprocal and arctangent tables, free-running code registers | 10,328 | 2,503 | 092f103 |
| kr_phase | four crossing bins, ratio slices, free-running code registers (the form built) | 10,559 | 2,494 | 9610be0 |
| kr_dfe_table | one quarter's table builder with the eye bounds | 1,942 | 0 | first draft, not committed |
| kr_dfe_table | one quarter's table builder (the form built) | 1,689 | 0 | bd2ec20 |
| kr_dfe | four builders, 132 slots, prefix, packing, eye measure | 19,268 | 2,394 | bd2ec20 |
| kr_dfe | four builders, 132 slots, prefix, packing | 17,853 | 2,340 | 3a3be50 |
| kr_dfe | bin terms shared by the builders, bounds by diagonals, mirrored row select, word registers without enable | 16,745 | 2,340 | c09e543 |
| kr_dfe | the same with out_codes removed | 16,073 | 1,563 | c09e543, copy not committed |
| kr_dfe | middle-sample units with row or column bounds, packing in a stage of its own, no word ports to kr_adapt | 15,071 | 1,396 | 8053b54 |
| kr_dfe | the same with the offset copies kept | 15,088 | 1,420 | 01c3d6e |

Written as one masked sum, the crossing terms become a single carry-save tree in Yosys, while terms added under an `if` each keep an adder of their own. That alone took kr_phase from 18,230 to 14,462 cells before the last widths were trimmed.

The form built could not be counted. With every pair the default ABC script had not finished after 20.5 CPU minutes, `abc -fast` had not finished after 6.4 CPU minutes, and the crossing sum written as five counts of the tau bits had not finished after 7 CPU minutes, although the same module with half the pairs maps in 28 CPU s. Before ABC, Yosys gives 26,946 generic gates for it (10,103 of them multiplexers and 2,516 flip-flops). We estimate the kit count at about 17,000 cells from the half-pair count and the doubled crossing logic, which is an estimate, not a count. The flow's own cell count of the whole logic will meet the same run time unless the crossing logic is restructured.

kr_phase and kr_dfe together come to about 36,000 cells by that estimate, more than the whole budget, before kr_adapt, kr_seq, kr_prbs, kr_regs and kr_top's own registers. The budget is not met by this form. Where the cells go, as estimated from the structure rather than counted part by part:

- About 5,400 flip-flops carry the 777 code bits of a word through the word register, three kr_phase stages and two kr_dfe stages, and about 1,500 more in kr_top's two beat registers. Each stage must hold its own word, so only fewer stages would cut them.
- The crossing sums are about 6,000 cells in kr_phase (a carry-save tree over 256 five-bit terms and two 256-input counts), and the per-pair crossing, tau and unwrap logic about 3,000.
- In kr_dfe each slot takes about 45 cells (picking its two samples by the quarter's offset, two row selects of a 4-bit bound from eight, two comparisons), 6,000 in all, and each table builder about 1,500 (the DFE level product and 64 comparisons of u with the rounded level).

With the half-pair cut kr_phase would save about 3,000 cells, but the logic bench then fails (see Phase), so it is not taken.

The four-bin form of kr_phase maps in 2.8 CPU minutes. Of its 10,559 cells, 2,386 are the free-running flip-flops that carry the samples and per-word values through its three stages. Each stage's logic was also mapped alone as a module of its own: stage 1 (the per-pair bin logic and the four counts) takes 5,899 cells, stage 2 about 1,600 and stage 3 about 600, tie cells left out. kr_phase is therefore still above the 7,000 cells set for it, and stage 1 sets its size. The moving bin lines cost about a fifth of stage 1, because a pair can then fall in three bins instead of two, but without them the held-phase bound of R7 fails (see Phase).

We checked each stage's longest path with OpenSTA on those mapped modules against the slow library (slow_1p08V_125C), with an 8 ns clock, the 5% late derate, 0.4 ns of input delay and 0.2 ns of output delay for the registers, and no wires or buffering. Stage 1 arrives at 7.64 ns, stage 2 at 7.84 ns and stage 3 at 7.11 ns, against 7.80 ns. Stage 2's path runs through an unbuffered net of fanout 44 (1.6 ns), which the flow's buffering will shorten. Stage 2 of commit 092f103 (reciprocal product, arctangent table and slope in one stage) took 15.9 ns on the same check. The linear mean's stages were not checked.

kr_top's own part was counted with the same Yosys script on kr_top, with the six modules read as black boxes of their ports only (commit dee5cbe). It maps to 1,839 cells: 1,536 flip-flops in the two beat registers and the word register, which load on every clock, 6 for word_valid, word_freeze and the reset synchronisers, 153 for the reported crossings and coefficients, and 144 multiplexers that pick report_alpha. The 153 reported bits load under dfe_valid and stay Yosys enable flip-flops in this count, so each takes a multiplexer more on the kit, about 1,990 cells in all.

The counts ran with `yosys -p "read_slang --top MODULE rtl/kr_phase.sv rtl/kr_dfe.sv; synth -top MODULE -flatten; abc -liberty sg13g2_stdcell_typ_1p20V_25C.lib; stat"` on the commits given in the table. kr_dfe has since lost its eye measure (four slots' u, distance and comparison, and the S_AVE margin and level registers), which now sits in kr_adapt, and has not been counted again.

The last form of kr_dfe is bit-exact with the one before it. Both were fed the same random words (random codes, PHI with extra weight on 0 and 64, first slots of 0 to 2, coefficients over the whole 18-bit range and in small ranges, and random gaps between words), and decisions, slots and counts agreed on 2,232 words with the draft's table builder and on 879 words with the level and sample window of the form kept (Icarus, a testbench outside the repository). The packing is the one before, unchanged. The logic bench passed on commit c09e543 (`signoff sim signoff/kresta.toml logic`, 0 failures, 0 unknown outputs). Parts of the first draft (the level as one product of the slope and r, and four-step packing), each counted alone in the same way, show where the cells go:

| part | cells |
|---|---|
| one table builder (its own bin terms included) | 1,361 |
| of which the level | 541 |
| of which the diagonals and bounds | 748 |
| 132 slots (sample window, two row selects, two comparisons) | 7,403 |
| Sklansky prefix and four-step packing | 1,683 |

The slots hold about 56 cells each, against about 38 for the mux4 trees that they need, and they set the size. The 8,000-cell target is not met. Packing by squeezing each quarter's unused slots out in four steps came to 321 cells more than the one-step selection kept here (17,066 cells on an uncommitted draft). Note that the Yosys count keeps a flip-flop with enable as one cell, so the registers without enable shrink the placed logic (about 2,200 multiplexers fewer) but not this count.

For timing, kr_dfe was mapped with `dfflibmap` and `abc -constr` (a `sg13g2_buf_1` driver and a 10 fF load) against the slow library, and OpenSTA read the netlist with an 8 ns clock and the 5% derate, as for kr_adapt below. The worst register-to-register path runs from a quarter's offset register through the sample window, a row select, the prefix and the packing into `decision`, and arrives at 9.50 ns, a slack of -1.69 ns (unplaced, commit c09e543). The draft with four-step packing read -1.22 ns. The decision stage does not meet 8 ns at slow in this form.

### Decision slots

The slot form was chosen on one quarter's 33 slots alone, each form a test module outside the repository with the quarter's bounds as inputs, counted with the command above (typical library, RTL). The forms are written to give the same decisions, and only the form built was simulated against the product.

| form of one quarter's slots | cells | cells a slot |
|---|---|---|
| window picked by offset, two row selects, two comparisons (the form of c09e543) | 1,873 | 57 |
| row and mirrored row (8 - B+[7 - c0]) formed once a quarter, one 8:1 select of both | 1,775 | 54 |
| the same, select written as two 4:1 levels and the bound as a flag and three bits | 2,515 | 76 |
| the same, comparisons written as subtractions and the window as two 2:1 steps | 2,479 | 75 |
| 64-bit truth tables for d+ and d-, each read by a 64:1 selection | 6,141 | 186 |
| middle sample fixed, row or column bounds, offset 2 as a shift of one unit, both bounds of a code stored together (34 units) | 1,504 | 46 |
| the same with eight bounds a quarter, read at codes m and 7 - m (the form built) | 1,496 | 45 |
| the same with each comparison written as a carry | 1,558 | 47 |

The window pick alone, as two 2:1 steps, took 396 cells a quarter (12 a slot), and one slot's select and two comparisons without it took 40 cells. ABC maps the 8:1 selects of the bounds onto 16 mux4 and 2 mux2 cells, so the two comparisons of a 3-bit code with a 4-bit bound take most of the other 22. It did not map the truth tables onto mux4 trees at all. The form built fixes the middle sample, so a slot picks three bits by the offset instead of six, and needs the column bounds besides the row bounds. The column bounds and their selection by offset cost the table builder 112 cells (kr_dfe_table alone, 1,191 cells on b33971a and 1,303 on 8053b54). About 45 cells a slot remain, against the 30 that the plan gives, so the slots still take about 6,000 cells and the 8,000-cell target for kr_dfe is not met (15,088 cells on 01c3d6e).

The new form was compared with the one of b33971a in a testbench outside the repository (Icarus, random codes, PHI weighted to 0 and 64, first slots 0 to 2, coefficients over the whole range and in small ranges, random gaps). Slots, counts and offsets agreed on 2,232 words (commit 8053b54), and on 879 words on 01c3d6e, as did the packed bus one clock later. The logic bench passed on 01c3d6e (`signoff sim signoff/kresta.toml logic`, failures = 0, unknown_outputs = 0, 129 CPU s), and with the fault `dfe_hypotheses_swapped` applied to a copy of 01c3d6e it counted 15,833 failed checks.

Timing was taken as above (slow library, 8 ns, 5% derate, unplaced, RTL of commit 01c3d6e):

| mapping | worst slack | path |
|---|---|---|
| `abc -constr` with buffering | +1.24 ns | a middle sample's code bit through a bound select, a comparison and the prefix into `out_slots` |
| `abc` without buffering | -0.37 ns | the same start through the prefix into the carry-in, where a Sklansky node drives up to 64 slots |

The whole kr_top was not counted. With `yosys -p "read_slang --top kr_top rtl/*.sv; synth -top kr_top -flatten; abc -liberty sg13g2_stdcell_typ_1p20V_25C.lib; stat"` on commit 01c3d6e, the generic ABC pass inside `synth` had not finished after 15 CPU minutes and was stopped, as kr_phase alone did before.

The packing now has its own clock and is not the worst path. Without buffering the prefix's wide fanout misses by 0.37 ns, which the flow's repair step is expected to buffer, as ABC does. The flow has not been run on this form.

### Adaptation and sequencer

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

The adaptation was then moved onto kr_dfe's table stage, so that kr_dfe no longer needs to carry the word's codes to its output (see Pipeline), and the small modules were trimmed. The counts below ran the same way, each module alone as top (RTL).

| module | cells | flip-flops | commit |
|---|---|---|---|
| kr_adapt, picks from the table stage | 10,725 | | efad855 |
| kr_adapt, S_AVE difference in 26 bits, alpha carried with the turn | 10,641 | 865 | 6e26794 |
| kr_seq, shared update counts, eye total without saturation | 1,506 | 279 | 6e26794 |
| kr_prbs, transition from the all-ones and all-zeros test | 1,436 | 108 | 6e26794 |
| kr_regs, unchanged | 990 | 310 | 6e26794 |
| kr_adapt, magnitude sum by parity with edge slots apart, save_shift bit 3 taken as set | 11,210 | 892 | 0af507f |

kr_adapt is still over the 6,000 cells set for it, and kr_seq, kr_prbs and kr_regs together (3,932) over their 3,500. Copies of kr_adapt on commit 6e26794 with one part taken out split its count as follows.

| part of kr_adapt | cells |
|---|---|
| word terms, bin sums, the turn's copy and the products that depend on them | 5,310 |
| of which the count and codes products with their copy | 2,188 |
| S_AVE, its magnitude sum and its update | 3,231 |
| of which the magnitude sum (132 two-bit terms picked by shift, in a module of its own) | 2,264 |

The magnitude sum cannot shrink much in this form, because it adds 264 bits and picks each of its 132 terms from three samples. Taking the pick from kr_dfe's own early and late samples of each slot would save about 700 cells in kr_top, but kr_dfe does not show them. The word terms and bin sums keep the separate paths for the word that arrives with the copy and for the held word, and we have not found a cheaper form that keeps the model's order of turns.

For timing, each module was mapped the same way with `dfflibmap` and `abc` against the slow library (1.08 V, 125 C), once as above and once with `abc -constr`, which lets ABC buffer and size against a `sg13g2_buf_1` driver and a 10 fF load. OpenSTA read each netlist with an 8 ns clock and `set_timing_derate -early 0.95` and `-late 1.05` and reported the worst register-to-register path. The netlists are unplaced and have no wire load, so the figures are only a guide.

| module | worst slack, no buffering | worst slack, ABC buffering |
|---|---|---|
| kr_adapt | +0.31 ns (eye measure) | +0.69 ns |
| kr_seq | -1.80 ns (window restart) | +3.47 ns |

The same check on commit 6e26794 gave the following. kr_adapt misses without buffering through one unbuffered net of high fanout (a single gate of 3.15 ns on the path), which the flow's repair step buffers.

| module | worst slack, no buffering | worst slack, ABC buffering |
|---|---|---|
| kr_adapt | -1.30 ns | +0.50 ns |
| kr_seq | -1.91 ns | +3.30 ns |
| kr_prbs | +0.09 ns | +0.10 ns |
| kr_regs | +7.26 ns | not run |

kr_seq misses without buffering only through the window restart, a single net from one gate to about 250 flip-flop enables. The first reduced form's kr_seq (commit 5510531) read -2.92 ns without buffering and +0.60 ns with it, so its 10.70 ns path was that net as well. The flow's repair step buffers such a net.

The bin turn was given stages of its own to reach 8 ns: the copy, the partial products, the update and its shift each take a word, and the S_AVE update takes two words. Without them the update from the accumulator into alpha took 17.56 ns (commit 5510531).

Inside kr_top the table-stage ports and in_slots come straight from kr_dfe's registers, so the paths from them are register-to-register paths as well. Checked with 0.4 ns of input delay on those ports, the magnitude sum missed badly. It was formed in the table stage as two counts over 132 slots, each picked by the quarter's shift, and arrived at 12.98 ns with ABC buffering and 18.91 ns without. The flow on kr_adapt alone found the same kind of path from the phase input. We changed its form without changing a result or the latency:

- With shift = 2h + p, a quarter sums the samples 64q + 2i + p for i from first + h to 32 + h. Both parities of slots 4 to 32 are summed from the codes alone, and the low bit of the shift only picks one of the two sums.
- The five edge slots (0 to 3, masked by the first slot and h, and 33, taken when h is set) form a small sum of their own.
- The four quarter sums and the four edge sums are registered beside the decision stage and added with the word's count as the word reaches kr_adapt, where the sum waits a word for S_AVE anyway.
- The register map keeps save_shift within 8 to 15, so kr_adapt takes its bit 3 as set, which drops a level from both S_AVE shifters.

The check ran as above (slow library, 8 ns, 5% derate, unplaced, no wire load, RTL), on commit 0af507f against the merged form before it (commit c1af959).

| mapping | commit | worst slack, register to register | worst slack, from kr_dfe's registers |
|---|---|---|---|
| `abc -constr` with buffering | c1af959 | +0.50 ns (update into `value`) | -5.20 ns (`table_phi` into the magnitude sum) |
| `abc -constr` with buffering | 0af507f | +1.26 ns (`drop` through the word terms into `turn_ratios`) | +0.78 ns (`in_slots` through the word terms into `turn_ratios`) |
| `abc` without buffering | c1af959 | -1.30 ns (`drop` into `turn_ratios`) | -11.11 ns (`table_phi` into the magnitude sum) |
| `abc` without buffering | 0af507f | -3.22 ns (`drop` through the word terms into `turn_ratios`) | -3.41 ns (`in_slots` into `turn_ratios`) |

With buffering every register-to-register path now meets 8 ns with more than 1 ns to spare, and the worst path from kr_dfe's registers with 0.78 ns. The S_AVE paths from save_shift, which read +0.07 ns before, now read +1.54 ns. Without buffering the word terms still miss. Their path runs through one gate (the word's collect flag, formed from `drop`, `in_valid` and `in_freeze`) that drives every bin sum, the held terms and the turn's copy, and that single net takes 5.40 ns unbuffered. The flow's repair step buffers it, as ABC does. The magnitude sum is no longer among the worst paths in either mapping.

Summing both parities costs cells. kr_adapt now counts 11,210 cells with 892 flip-flops (the Yosys count above, commit 0af507f), against 10,641 on commit c1af959.

## Flow

The flow script (`flow/run.py`) counts the logic's cells with Yosys and then takes the logic through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2). `make flow` runs it on kr_top, and `make flow DESIGN=kr_seq` on one module as top. The flow's work folder is `build/flow/DESIGN`, or the folder given in SIGNOFF_DIR.

- The count reads the RTL with `read_slang`, runs `synth -flatten` and `abc -liberty` against the typical Liberty file, and takes the last `stat`. The script prints `cells` and stops with a failure above 30,000 cells without starting the flow, because the flow would run for hours.
- The stages synth, floorplan, place, cts, grt, route and finish each run as one make target with NUM_CORES = 4, since a sign-off run shares the machine with the lane corners.
- OpenROAD then reads the final database, constraints and extracted SPEF with the slow and fast Liberty files and reports each corner's setup and hold checks (`report_checks -corner`).

| figure | read from |
|---|---|
| cells | the count's last `stat` |
| setup_slack_ns, hold_slack_ns | the worst endpoint over both corners and every path group |
| route_violations | detailed routing's last violation count, once routing has completed |
| derate_pct | the smaller of the early and late derates in the final SDC |
| cpu_s | the script and every child process, count and timing included |

A missing report, a failed stage, or a line that the script cannot read makes it exit non-zero. The parsers are tested on reports from a kr_seq run, on a garbled slack and on a missing report (`tests/test_flow.py`).

The flow bench in sign-off (`flow`, no corners) runs this script on kr_top. The logic counts 45,999 cells there (clean-clone run on commit 8c4cbe0), over the 30,000-cell limit, so the script stops after the count and the four flow rows have no value. They and the cell budget are listed as open. The count takes about 6 CPU minutes on kr_top.

We also ran the flow on kr_top once outside sign-off, on a scratch copy with the limit lifted (the logic of commit dd35ebc with the settings of commit dc30c16). The flow's own synthesis gave 125,171 instances, of which 62,418 are buffers in the synthesised netlist and 7,036 flip-flops, against the 42,056 cells of the count. Floorplan timing repair spent its iterations on the reset synchroniser's unbuffered fanout into every flip-flop's reset. We stopped the run in global placement after about 39 minutes of wall time, because by the growth measured on modules alone (see Run cost) a flow of that size takes several CPU hours.

### Settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog as the count does |
| ABC_AREA | 1 | the speed script about doubled kr_seq's instances |
| CORE_UTILIZATION, PLACE_DENSITY | 30, 0.50 | detailed routing converges in a few iterations |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | cuts pin access in detailed routing |
| CORNERS | slow fast | slow_1p08V_125C and fast_1p32V_m40C, synthesis on typical |
| TNS_END_PERCENT, HOLD_SLACK_MARGIN | 100, 0.05 ns | repair every failing endpoint |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | |
| MAKE_TRACKS | own script | tracks on the 0.48 x 3.78 um site (Metal1 to Metal5 at 0.48 x 0.42 um) |
| FASTROUTE_TCL | own script | layer adjustment 0.3, Metal2 0.5 |
| FILL_CELLS | fill_1 to fill_8 | no decap cells |
| PRE_DETAIL_ROUTE_TCL | own script | one full routing pass, then repair only at violations (see Run cost) |
| MAX_ROUTING_LAYER | Metal4 | Metal5 carried under 1% of the wiring, and every routing search is smaller without it |
| SKIP_REPORT_METRICS | 1 | the stage reports feed no figure |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | no IR-drop analysis, which feeds no figure |

### Constraints

Both clocks come from the one divider chain, so the SDC gives them aligned rising edges.

| port | constraint |
|---|---|
| clk_125 | 8 ns |
| clk_250 | 4 ns |
| din | 1.0 ns (max) and 0.2 ns (min) after the rising edge of clk_250, assumed |
| APB inputs, every output | 1.6 ns on clk_125 |
| rst_n | false path, since it reaches only the two reset synchronisers |

Because the capture registers take din on the falling edge of clk_250, din has 1.0 ns from its latest change to the capture edge at 2 ns. The capture registers also reach the word registers in 2 ns, from the falling clk_250 edge at 6 ns to the rising clk_125 edge at 8 ns. The din delays are assumed until the deser bench measures the demux_cmos outputs, and this is listed as open. The derate is `set_timing_derate -early 0.95` and `-late 1.05` in the SDC, because the platform has no derate file, and the flow carries it into the final SDC. A module run alone as top gets one 8 ns clock on its clock port and 1.6 ns on every other input and output.

### Runs on modules alone

The logic is being reduced, so the settings were settled on the three smaller modules, each alone as top. The figures come from the routed and extracted layout. Slacks are setup and hold, slow then fast.

| module | cells | instances | CPU s: count, synth, floorplan, place, cts, grt, route, finish, timing | cpu_s | wall | violations by iteration | setup slack | hold slack |
|---|---|---|---|---|---|---|---|---|
| kr_seq | 3,479 | 6,248 | 5.6, 19.8, 23.3, 136.6, 30.0, 89.3, 547.1, 53.3, 3.8 | 909.3 | 464 s | 942, 175, 135, 0 | +1.15 / +4.36 ns | +0.45 / +0.19 ns |
| kr_regs | 990 | 2,853 | 3.4, 12.1, 18.3, 59.8, 18.5, 52.2, 471.8, 47.2, 2.9 | 686.5 | 331 s | 612, 103, 109, 1, 0 | +1.23 / +3.34 ns | +0.43 / +0.18 ns |
| kr_prbs | 1,556 | 3,495 | 3.4, 13.9, 16.0, 76.0, 120.8, 355.4, 292.8, 39.5, 2.7 | 921.0 | 428 s | 458, 64, 55, 0 | -2.26 / +2.79 ns | +0.43 / +0.18 ns |

kr_seq was run as `DESIGN=kr_seq signoff sim signoff/kresta.toml flow`, and kr_regs and kr_prbs as `make flow DESIGN=kr_regs` and `make flow DESIGN=kr_prbs`, one after another on commit 340cce6 while other jobs shared the machine. Instances are counted in the finish report without fill cells. Detailed routing took 60% of kr_seq's CPU and 69% of kr_regs', and it stops only at zero violations. The three modules together cost 2,517 CPU s for 12,596 instances.

We also ran kr_seq at two other utilisations, with every other setting the same (the stages as make targets with CORE_UTILIZATION and PLACE_DENSITY on the command line, commit 2ad8dcc). The bench keeps 30%, the cheapest of the three.

| utilisation, density | CPU s, synth to finish | detailed routing CPU s | violations by iteration | setup slack | hold slack |
|---|---|---|---|---|---|
| 25%, 0.45 | 940 | 628 | 1,084, 188, 88, 0, then 1 and 0 after antenna repair | +1.20 / +4.29 ns | +0.45 / +0.19 ns |
| 30%, 0.50 (bench) | 899 | 547 | 942, 175, 135, 0 | +1.15 / +4.36 ns | +0.45 / +0.19 ns |
| 40%, 0.60 | 1,168 | 788 | 1,022, 195, 108, 0 | +1.15 / +4.25 ns | +0.45 / +0.19 ns |

kr_prbs misses setup at slow. Its worst path runs from the polarity input through the word's error count to the lock register and arrives at 10.37 ns, 8.77 ns of it after the 1.60 ns input delay, so it would miss inside kr_top as well. Because timing repair keeps working on the failing endpoints, clock-tree synthesis and global routing cost kr_prbs more CPU than kr_seq, which meets timing. The error count has since been given a register stage of its own before the lock and counters (see PRBS checker), and kr_prbs has not been through the flow again.

### Run cost

The flow on kr_top must stay within 180 CPU minutes with NUM_CORES = 4. Detailed routing takes most of it. The router's stock schedule rips up and reroutes every net in each of its first three iterations, whatever the violations, and it runs pin access again although the global-routing stage has already stored it. The routing script (`flow/detail_route.tcl`) therefore steps the router itself with `detailed_route -single_step_dr`, `drt::step_dr` and `drt::step_end`:

- one pass routes every net (the stock iteration 0),
- the stock iterations 3 to 64 follow in order, each repairing only around the violations, until none are left,
- `-no_pin_access` makes the router use the access points from global routing,
- a later call, such as the reroute after an antenna repair, runs the same schedule but keeps the routed nets in its first pass (the stock incremental mode) and runs pin access again for the inserted diodes.

Note that the tool keeps the single-step mode for algorithm development and leaves it out of its help text. The violation count and the checks are the router's own in either schedule.

We settled the settings on kr_seq alone as top, one run after another with `python3 flow/run.py --design kr_seq --dir build/flow/RUN`, while other jobs shared the machine. Instances are counted in the finish report without fill cells, and slacks are slow then fast. Runs 2 to 4 were made on commit 3a3be50 with the listed settings changed in the flow's configuration, before they were committed as dc30c16. Their repair table held only iterations 3 to 16, and every one of them finished within it.

| run | settings | instances | CPU s: count, synth, floorplan, place, cts, grt, route, finish, timing | cpu_s | violations by iteration | setup slack | hold slack |
|---|---|---|---|---|---|---|---|
| 1 | stock schedule, Metal5, stage reports (commit 3a3be50) | 2,841 | 2.7, 11.7, 17.5, 74.8, 19.2, 57.7, 290.9, 40.2, 2.2 | 517.4 | 488, 74, 49, 0 | +2.18 / +4.64 ns | +0.44 / +0.18 ns |
| 2 | own schedule, no stage reports or IR drop, Metal5 | 2,841 | 3.3, 12.7, 16.8, 46.0, 13.1, 48.0, 229.2, 32.1, 1.9 | 403.7 | 488, 42, 0 | +2.18 / +4.65 ns | +0.44 / +0.18 ns |
| 3 | run 2 with GPL_TIMING_DRIVEN = 0 and GPL_ROUTABILITY_DRIVEN = 0 | 3,033 | 2.9, 12.7, 15.8, 33.5, 14.3, 53.9, 302.3, 27.8, 2.2 | 465.8 | 563, 90, 0 | +0.93 / +4.36 ns | +0.43 / +0.18 ns |
| 4 | run 2 with MAX_ROUTING_LAYER = Metal4 (kept) | 2,841 | 2.2, 10.7, 12.3, 35.9, 10.7, 41.5, 208.1, 31.9, 3.1 | 356.8 | 483, 9, 0 | +2.16 / +4.64 ns | +0.44 / +0.18 ns |
| 5 | run 4 as committed (commit cc9edc1) | 2,841 | 2.6, 12.7, 15.9, 42.6, 12.2, 49.6, 184.1, 28.7, 1.9 | 350.8 | 483, 9, 0 | +2.16 / +4.64 ns | +0.44 / +0.18 ns |

Runs 4 and 5 cost 31% and 32% less CPU than run 1 with the same checks and the same slack. Placement without timing and routability driving saved 12 CPU s in placement but left more violations and cost 1.25 ns of setup slack, so it was dropped.

The schedules were also compared on one database, by rerunning only the route stage of run 1 (Metal5) in the same way as for kr_adapt below. CPU times on the shared machine vary by about 15% between identical passes (the first pass of the same database took 87 to 99 CPU s in four reruns), so smaller differences mean nothing.

| schedule | violations by iteration | CPU s by iteration |
|---|---|---|
| stock (run 1) | 488, 74, 49, 0 | 92, 91, 57, 4 |
| one pass, then the stock repair iterations | 488, 42, 0 | 87, 97, 2 |
| the same with 3 instead of 8 maze iterations in the first repair | 488, 78, 2, 2, 0 | 95, 61, 3, under 1, 62 |

The first repair after the full pass costs about as much as a full pass, because nearly every routing window of a small module holds a violation. The saving is the second and third full passes. A stock `detailed_route` call on run 4's database after the full pass alone (483 violations) raised them to 735 in its three incremental passes and ended after 64 iterations with 483 (203 CPU s), so the script runs the repair iterations itself and does not hand leftover violations to a second call.

We then ran kr_adapt alone as top on commit dc30c16 (`python3 flow/run.py --design kr_adapt --dir build/flow/adapt`). It counts 10,541 cells and routed to 19,928 instances, of which 6,041 are timing-repair buffers. It misses setup at slow by 1.78 ns (+3.04 ns at fast, hold +0.41 / +0.17 ns), because its worst path runs from the in_phi input through 8.87 ns of logic to turn_ratios[7] after the 1.60 ns input delay. Its CTS and global-routing stages therefore spent most of their time in timing repair that could not succeed.

| stage | count | synth | floorplan | place | cts | grt | route | finish | timing | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| CPU s | 28.0 | 44.5 | 79.2 | 313.4 | 511.0 | 1,142.6 | 2,896.6 | 75.5 | 21.7 | 5,113.6 |

Detailed routing went from 3,914 violations after the full pass to 311, 5 and 0 (914, 1,156, 120 and under 1 CPU s). One antenna violation was then repaired with a diode, and the reroute that followed, still on the stock schedule in that commit, took 547 CPU s in three passes for 9, 2 and 0 violations. The reroute now uses the script's schedule as well. Rerunning only the route stage of this kr_adapt run on commit 707ebae (the make target `route` with this configuration, NUM_CORES = 4, on a copy of the run's work folder without its route results) gave the same 3,914, 311, 5 and 0 violations (1,013, 1,050, 116 and under 1 CPU s), and the reroute after the same diode took 314 CPU s (pin access 35, track assignment 16, one incremental pass that left 9 violations 258, and a repair that cleared them 5). The route stage then cost 2,593 CPU s instead of 2,897, which puts the whole kr_adapt run at about 4,810 CPU s.

The projection for kr_top at about 42,000 instances rests on run 4 and this kr_adapt figure. A power law through the two has an exponent of 1.34 and gives about 13,000 CPU s (217 minutes), over the budget of 180 minutes. That fit carries the 1,654 CPU s of timing repair that could not succeed in kr_adapt. If CTS and global routing had taken the same 15% share as in kr_seq, which meets timing, kr_adapt would have cost about 3,700 CPU s, and the fit (exponent 1.20) gives about 9,000 CPU s (151 minutes). The budget therefore holds only if kr_top meets timing before CTS.

### Not checked

- The flow's own `make lvs` exits 0 after writing only that LVS is not supported on this platform, and `make drc` exits 0 with violations (10 on kr_regs, every one a density or fill rule such as M1.j/k), so the bench runs neither. The logic's routed layout has no DRC or LVS, and this is listed as open.
- kr_top has not been through the whole flow. Its cost is projected from modules alone (see Run cost), and the one run on it was stopped in global placement.
