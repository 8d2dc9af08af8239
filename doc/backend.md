# Digital back end model

The back end takes one word of 256 blind samples (128 UI at two samples a UI) and returns the word's decided bits, the decision-point values and the adapted coefficients. We keep it in C++ with integer arithmetic only (`model/kr_backend.cpp`), so that the RTL in `kr_phase`, `kr_dfe` and `kr_adapt` can be compared with it bit for bit. The desired-waveform adaptation follows Abiri et al., "A 5Gb/s Adaptive DFE for 2x Blind ADC-Based CDR in 65nm CMOS", ISSCC (adaptation engine and desired waveform generator), with the two corrections of the design review: the reference is scaled at the nearer sample's phase, and the late sample adapts on the transition after its bit.

`make -C model` builds `build/model/libkresta.so`. Python reaches it through `kresta/backend.py`, which raises an error naming the make command if the library is missing, and `kresta/linkmodel.py` wraps it in a short link model.

## Fixed-point formats

Every quantity below is an integer. These are the only formats, and the header `kr_backend.h` repeats them.

| quantity | format | width | unit or range |
|---|---|---|---|
| sample x | odd integer | 4 bits signed | -7..7, 25 mV a unit (x = 2c - 7) |
| PHI | unsigned | 7 bits | 1/128 UI |
| bin count | unsigned | 9 bits | crossings in one quarter-UI bin |
| ratio slice | unsigned | 4 bits | 0..15, the smaller phasor component over the larger in steps of 1/16 |
| slice angle (table) | unsigned | 7 bits | floor(1024 atan((r + 1/2)/16) / 2 pi), 1/1024 UI |
| word mean, slope, phase offset | fine phase | 10 bits | 1/1024 UI, slope and offset signed |
| interpolation fraction f | unsigned | 7 bits | 1..64, weight of the later sample in 1/64 |
| alpha[0..7] | signed Q.14 | 18 bits | x units, saturated at ±(2^17 - 1), about ±200 mV |
| S_AVE | unsigned Q.14 | 17 bits | x units |
| far ratio (table) | unsigned | 9 bits | tri(p_far)/tri(p_near) in 1/256, 33 entries |
| u[n], A[n] | signed Q.20 | 24 bits | x units, exact products of the interpolation |
| bin sums | unsigned, unsigned, signed | 8, 6 and 15 bits | sample codes of d[n-1] x, term count, reference ratios in 1/256 |
| bin update | signed | 26 bits | Q.14, before the shift by `mu_shift` |
| bit centre | signed | 15 bits | 1/128 UI from sample 0 of the word |

One coefficient LSB is 25 mV / 2^14, about 1.5 µV, so an update of mu e with mu = 2^-10 and an error of a tenth of a unit still moves alpha by about 1.6 LSB. Shifts that drop bits round half up (add half, then shift arithmetically).

We chose 1/128 UI for the decision phase. Its rounding error is at most 1/256 UI (0.004 UI), which leaves 0.013 UI of the 0.03 UI held-phase budget for the slope error after the 0.013 UI that a quarter holds at the highest phase rate. 1/64 UI would take 0.008 UI, which is a quarter of the budget. The word mean and the slope are kept at 1/1024 UI so that the extrapolation to the quarter centres adds no further rounding.

## Processing a word

Samples m = -3..-1 are the last three samples of the previous word. After reset they read +1 and the pair across the word boundary is not used.

1. Crossings. Every pair m = -1..254 with x[m] and x[m+1] of opposite sign is a crossing, and it is counted in one of four bins of a quarter UI, centred on 1/8, 3/8, 5/8 and 7/8 UI. With tau = 64 |x[m]| / (|x[m]| + |x[m+1]|) (exact, in 1/128 UI from the pair's start) and d = -12, -4, 4 or 12 for bits 2..1 of m equal to 0, 1, 2 or 3, an even pair goes to bin 3 when tau < d, to bin 2 when tau >= 64 + d, to bin 1 when tau >= 32 + d and otherwise to bin 0. An odd pair does the same with every bin raised by 2 (modulo 4). `kr_crossing_bin` returns this bin.
2. Phase. With the bin counts n0..n3, the phasor components are u = n0 - n2 and v = n1 - n3. With s the smaller of |u| and |v| and l the larger, the slice r is the number of i = 1..15 with 16 s >= i l, and a is its angle from the table. The angle is 255 - a when |v| > |u|, then 511 minus that when u < 0, and 1023 minus that when v < 0, and the word mean is the angle plus 128, modulo 1024 (`kr_bin_angle`). The slope is the wrapped difference from the previous word's mean, and zero unless the previous word found a phase of its own. With fewer crossings than `min_crossings`, or u = v = 0, the word keeps the previous mean and a slope of zero. Quarter q takes PHI_q = mean + phase_offset + slope (2q - 3)/8, rounded to 1/128 UI.
3. Decision. Bit n of quarter q is centred at c = PHI_q + 64 + 128 n in 1/128 UI. Its samples are m0 = floor((c - 1)/64) and m0 + 1, with f = c - 64 m0 in 1..64, so the early sample sits at p0 = (64 - f)/128 UI after the crossing and lies in bin i = (64 - f) >> 4, and the late sample in bin i + 4. Then u = (64 - f) x[m0] + f x[m0+1], A = (64 - f) alpha[i] + f alpha[i+4], d+ = +1 when u >= A and d- = +1 when u > -A. The strict inequality for d- copies the logic, which reads d- from d+'s table mirrored, so a u exactly at -A decides -1.
4. Resolution. Each bit is the map (d+, d-) of its predecessor. A Kogge-Stone scan (a Sklansky prefix in the logic, with the same result) composes the maps in log2(129) levels and the previous word's last bit is the carry-in. `kr_resolve_serial` holds the plain loop for comparison.
5. Slip. Quarter q normally decides bits n = 32q - 1 .. 32q + 30. When PHI_q is below the previous quarter's PHI by more than half a UI the phase has wrapped forward and the quarter's first bit is dropped. When it is above by half a UI or more the quarter starts one bit earlier. A word then carries 127 or 129 bits, and `count` and `slip` say which.
6. Desired waveform. The nearer sample is the late one when f >= 32. S_AVE follows the mean |x_near| over every bit of the word in two steps. Word j's sum is kept, word j + 1 forms D = 2^14 sum |x_near| - count S_AVE + 2^(save_shift - 1) with S_AVE as it stands at its start, and word j + 2 adds floor(D / 2^save_shift) to S_AVE. The nearer sample's reference is S_AVE and the other sample's is S_AVE r / 256, with r = tri(p_far)/tri(p_near) from the table indexed by min(f, 64 - f).
7. Adaptation. Bit n = 32q + `adapt_position` of each quarter adapts. Its early sample gives a term to bin i when d[n] differs from d[n-1], and its late sample a term to bin i + 4 when d[n+1] differs from d[n]. A term adds (d[n-1] x + 7) / 2 (the sample's code, or its complement) to the bin's code sum, 1 to its count and s r to its ratio sum, with s = +1 for an early term and -d[n] d[n-1] for a late one, and r = 256 for the nearer sample. A word's terms join the bin sums L - 5 words later. Then one bin a word, in turn from bin 0, is copied and cleared, and its update U = 2^14 (2 codes - 7 count) - count alpha + floor(S_AVE / 256) ratios is formed with alpha as it stands and S_AVE as it stood after the last word in the copy. Four words later alpha takes round(U / 2^mu_shift), clamped to ±(2^17 - 1), so a word's terms are first used L words after the word itself.
8. Eye measure. The adapting bit of one quarter a word (quarters 0, 1, 2 and 3 in turn from reset) counts when |16 u' - d[n-1] A'| < S_AVE >> 10. The weights are taken to 1/4 sample, w = (f + 8) >> 4, with u' = (4 - w) x[m0] + w x[m0+1] and A' = (4 - w)(alpha[i] >> 10) + w (alpha[i+4] >> 10). The count (0 or 1) is `eye_count`.

All steps of a word use the alpha and S_AVE that were valid at its start. A freeze, or an override of the coefficients, clears the bin sums, the words waiting to join them, the turns in progress and the S_AVE steps, and keeps the order of the turns. The slow averages (word mean and crossing count, gain 1/16 a word) feed only the register outputs `slow_phase` and `slow_crossings`.

We select the adapting bits by position rather than by taking the first K transitions of a quarter. A bit that is the first late candidate after a run without transitions always has d[n-1] = d[n], so a first-K rule correlates d[n-1] with d[n] and pulls the late coefficients off zero (-6 mV on the ideal triangle). A fixed position does not look at the data, and its neighbours always lie in the same quarter, so no term is carried into the next word.

The default latency is L = 7, the logic's own. A word reads alpha two decision stages ahead of the adaptation, so a bin's copy holds the words up to two before the word that takes it, and the turn takes four words more. With the phase held a bin takes about two terms a word and one update every eight words, so at the default mu of 2^-8 the loop gain is far below the point where a delay of seven words makes it ring.

## Configuration

| field | default | range | meaning |
|---|---|---|---|
| mu_shift | 8 | 1..15 | mu = 2^-mu_shift |
| save_shift | 10 | 8..15 | S_AVE gain 2^-save_shift a bit |
| latency | 7 | 5..8 | L, words from a word's terms to the first word decided with them |
| adapt_position | 16 | 1..29 | bit n = 32q + adapt_position of each quarter adapts |
| freeze | 0 | 0, 1 | holds alpha and S_AVE |
| phase_offset | 0 | signed | added to the word mean, 1/1024 UI |
| min_crossings | 8 | 1..256 | fewer crossings hold the previous mean |
| alpha_init[8] | 0 | ±(2^17 - 1) | Q.14 |
| s_ave_init | 4 units | 0..2^17 - 1 | Q.14 |

A configuration outside these ranges makes `kr_create` return a null pointer.

## C interface

| function | purpose |
|---|---|
| `void kr_config_default(kr_config *)` | fills the defaults above |
| `kr_state *kr_create(const kr_config *)` | new state after reset, null for a bad configuration |
| `void kr_destroy(kr_state *)` | frees the state |
| `void kr_reset(kr_state *)` | back to the configured initial values |
| `int kr_process_word(kr_state *, const int32_t x[256], kr_word_out *)` | one word, 0 or -2 for a sample that is even or outside -7..7 |
| `void kr_get_coefficients(const kr_state *, int32_t alpha[8], int32_t *s_ave)` | reads the coefficients |
| `void kr_set_coefficients(kr_state *, const int32_t alpha[8], int32_t s_ave)` | overrides them and drops pending updates |
| `void kr_set_freeze(kr_state *, int32_t)`, `void kr_set_phase_offset(kr_state *, int32_t)` | register writes |
| `kr_resolve_prefix`, `kr_resolve_serial`, `kr_crossing_bin`, `kr_bin_angle` | kernels for the testbench |

Each word returns the bit count, the decisions, u[n], A[n], the bit centre and early bin of every bit, PHI of the four quarters, the word mean and slope, the slip, the crossing count, the numbers of early and late updates and the terms of each bin, the bin whose update reached alpha, the eye count, alpha[0..7], S_AVE and the two slow averages. The inner eye is y[n] = u[n] - d[n-1] A[n].

## Link model

`run_link(pulse, words, thresholds_mv, ppm, sj_uipp, sj_freq_hz, rj_ui_rms, noise_mv_rms, seed, start_phase_ui, ...)` sums PRBS7 bits through a pulse response, samples it blindly at 2x with the frequency offset, sinusoidal and random jitter, adds amplitude noise from a seeded generator, quantises sample m against ADC m mod 4's seven thresholds and runs the back end word by word. Positive ppm makes the sampling clock fast, so a word spans fewer than 128 data bits and its slip words carry 127. The pulse is a `Pulse` or a pair of frequency grid and complex response (channel times front end), from which `pulse_from_response` forms the pulse of an 800 mVppd driver bit with 20 ps edges. The result holds the alpha and S_AVE traces, the final coefficients, the decisions, the error count against the sent bits at the best lag, and the error of every decision instant against the true bit centre. The true centre lies half a UI after the point where an isolated transition of the pulse crosses zero. `phase_bias_ui` is the mean of that error, the value to take out with the phase offset register.

`decide_codes(codes, alpha_mv, s_ave_mv, adapt=False, ...)` decides captured ADC codes (0..7) with given coefficients, frozen or adapting, and returns the decisions and their decision values y[n] in mV. It is the one place where the lane's codes are decided, so the RTL decider can take its place.

A run of 30000 words (240 µs, L = 1) on a synthetic 14 dB skin-loss response behind a one-zero, two-pole CTLE, at +200 ppm with 0.3 UIpp of sinusoidal jitter at 10 MHz, 0.5 ps rms random jitter and 5 mV rms noise, took 11 s of CPU on one core. Every coefficient stayed within 12.5 mV of its final value (mean of the last 80 µs) after word 57, and the 3.8 million bits after the first two words were error-free. This response is not ch14.

## Convergence runs

The convergence row is run by the model bench (`benches/model.py`, described in `doc/model.md`), which keeps this rule. Coefficients that start at zero already lie near 1 LSB of their final values, so a frozen or very slow adaptation could read a convergence time of 0. Each offset is therefore run from two presets, more than 1 LSB above and below the expected coefficients. Both runs must reach the same final values (the mean of their last 80 us), and both are timed against those values.

## Verification

The tests are in `tests/test_backend.py` and `tests/test_linkmodel.py`. Together they take about 6 s.

| check | case | result |
|---|---|---|
| bit exactness | independent Python copy of steps 1 to 7 written from this note, 40 words each at +200 ppm (position 16, L = 5, mu = 2^-5), -3000 ppm (position 1, L = 6, mu = 2^-6) and +50 ppm (position 29, L = 8, mu = 2^-4) | decisions, PHI, alpha and S_AVE identical every word |
| resolution | Kogge-Stone scan against the serial loop, 400 random words of 1 to 129 bits | equal |
| slip | triangle input at ±3000 ppm for 40 words | 127 (+) or 129 (-) bits in slip words, no bit errors across them |
| garbled input | even, out of range, 255 or 257 samples, 2-D, non-integer, NaN | raises |
| R2 | raised-cosine pulse (120 mV peak, 1.6 UI tail), 0 ppm, 20 mV rms noise, early sample at the centre of bins 0 to 3 | nearer coefficient within 1.8 mV of h1(p) in bins 2 to 5 |
| R3 | ideal 150 mV triangle at the quarter-UI phase, 10 mV rms noise, 400 words | late coefficients within 2.3 mV of zero, early near 0.25 x 150 mV |
| R7 | raised-cosine pulse, ±200 ppm, 0.3 UIpp at 10 MHz, 10 mV rms noise, 0.5 ps rms random jitter, 200 words | fails (kept as a strict expected failure): worst 0.090 UI at +200 ppm and 0.084 UI at -200 ppm, rms 0.025 and 0.026 UI against 0.03 UI, with the linear mean (`python3 -m pytest tests/test_backend.py`, commit 6c7fc4b) |
| R11 | two captured words at +200 ppm decided with trained coefficients | at least 159 bits, bits 32 to 158 error-free |

The R7 case fails on the crossing estimate, not on the extrapolation. With 3-bit samples the two codes around a crossing take only a few distinct values for a given edge, so the word mean moves in steps of about 1/6 UI as the true phase moves. Without noise the word mean is off by up to 0.1 UI even at a fixed phase, and noise only partly dithers the steps (0.023 UI rms at 10 mV, 0.016 UI at 20 mV). The held-phase budget of 0.03 UI therefore does not hold with these ADCs, and the inner eye and BER rows must carry the larger phase error. The decisions stayed error-free in these runs.
