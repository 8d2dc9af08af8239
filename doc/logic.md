# Logic

The logic takes the 250 MHz outputs of the CMOS demultiplexers, makes 768-bit words of 256 samples at 125 MHz and runs steps 1 to 7 of the back end on every word: crossings, per-quarter phase, speculative DFE, prefix resolution, slip, desired waveform and adaptation. The arithmetic is the C++ back end's (see the back-end model note), bit for bit, with its default configuration. The logic adds a PRBS7 checker, an APB3 register block and a bring-up sequencer. Every module is one file in `rtl/`.

| module | function |
|---|---|
| kr_top | reset synchronisers, capture on clk_250, the last 2:1 to the word on clk_125, the other modules |
| kr_phase | crossings and their phasor sums, CORDIC word mean, slope, PHI of each quarter, slip plan, slow averages |
| kr_dfe | interpolation, DFE level of each quarter, speculative decisions, Kogge-Stone resolution, packing, eye measure |
| kr_adapt | S_AVE, desired-waveform references, error sums, the eight coefficients, freeze and override |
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
| 4 | kr_adapt | error sums, S_AVE, coefficient accumulators |

Each quarter is decided in 33 slots (bits n = 32q - 2 to 32q + 30). A slot that the slip plan leaves out carries the identity map through the prefix, so the resolution needs no shifting, and the packed bus is formed afterwards by a shift of 0 to 8 slots. The word carries 127 to 129 bits, and `decision_count` says how many.

A word moves on only when it is valid (enable set when it reached the word register), so gaps between words change nothing that the model would not change.

## Latency and adapting subset

One bit position a quarter adapts, bit n = 32q + 16 of quarter q, so a word has four adapting bits. The position sits inside the quarter, so its neighbours n - 1 and n + 1 are decided in the same quarter whatever the slip, and no term is carried into the next word. kr_adapt takes it as the parameter ADAPT_POSITION (1 to 29) and the model as `adapt_position`.

- Each adapting bit gives at most one early term (bin i, when d[n] differs from d[n-1]) and one late term (bin i + 4, when d[n+1] differs from d[n]), each e d[n-1] with e = (2^14 x - d[n-1] alpha[bin]) - d[n] D. The four quarters' terms are summed by bin into one word's terms.
- S_AVE still averages |x| at the nearer sample over every bit of the word, because four bits a word cannot follow the nearer phase at 200 ppm.
- The word's terms are added to eight running accumulators (25 bits, enough for eight words of four terms). Before each word that reads alpha, one bin takes its update in turn (bin 0, 1, .. 7, 0, ..). Its accumulator is rounded, shifted down by `mu_shift`, added to alpha and clamped, and is then cleared. The rounding, shift and clamp are built once and shared by the eight bins.
- The accumulators take a word's terms in the cycle after its decisions, to keep the error terms and the coefficient update in separate register-to-register paths. With one word register between the stage that reads alpha and kr_adapt, L = 3: word k is decided with the terms of words up to k - 3. kr_adapt checks that LATENCY equals its DECISION_STAGES plus 2.
- A freeze (CONTROL bit 1) holds alpha and S_AVE for every word that enters with it and clears the accumulators and the held terms, as the model does. An override loads alpha[0..7] and S_AVE from their registers and clears the same state. It must be given while no word is in flight. The bin turn is kept in both cases.

The model copies this form exactly, including the order of the bins' turns and the clearing on a freeze or an override. At the same mu each bin takes about eight times fewer updates than with the earlier stride of 4, so a coefficient's time constant grows from about 64 to about 500 words at 200 ppm. With the phase held, an adapting bin takes about two early updates a word.

The eye measure moved from kr_dfe to kr_adapt, because the decision tables form no decision value. It counts the adapting bits whose |u - d[n-1] A| is under S_AVE/4, with A from the coefficients that decided the word and S_AVE as it stood before the word. kr_adapt reports it with the word, and the model gives it as `eye_count`.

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

The per-bin checks are taken one bin a word, in turn. Each word compares one bin's update count with `min_updates` and its coefficient with the snapshot, and holds the verdict until the bin's next turn. A window's verdict is therefore up to seven words old for some bins, which is small against a window of hundreds of words. The window must be at least 8 words, so that every bin is checked in it. The update counters themselves still count every bin every word.

The defaults were rescaled for the four adapting bits a word, eight times fewer than before.

| register | default | reason |
|---|---|---|
| window | 256 words | At 50 ppm without jitter the phase crosses the four early bins once every 78 words and stays about 20 words in each, so a window must be well over 98 words to see every bin. 256 words leave room for the bin that the window starts in. |
| min_updates | 8 | A visited bin takes about 80 to 200 updates in a window on the 14 dB channel, eight times fewer than with a stride of 4, so the earlier 64 was divided by 8. |
| eye_limit | 8 | The window now holds 1,024 adapting bits instead of 8,192, so the limit was divided by 8. It keeps the same fraction (0.8%). The 30 dB channel counts 84 to 120 a window and the 14 dB channel 0 or 1 (model, 4,200 and 3,000 words). |
| step_limit | 6144 (9.4 mV) | With about 500 words of time constant a coefficient still moves across a window while it settles and wanders by up to about 2,800 once settled. On the 14 dB channel the first window moved by 6,979 to 8,204 and the second by 4,638 to 5,043 at ±50 and ±200 ppm (model, seeds of the logic bench), so the limit rejects the first window and passes the second. |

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
| 0x58 | ADAPT_WINDOW | rw | 15:0 window (words), 31:16 min_updates | 256, 64 |
| 0x5C | STEP_LIMIT | rw | 17:0 Q.14 | 2048 (3.1 mV) |
| 0x60 | EYE_LIMIT | rw | 15:0 decisions a window | 64 |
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

We ran the bench with `signoff sim signoff/kresta.toml logic` (RTL, no corner, commit 5510531). It printed failures = 0 and unknown_outputs = 0 and took 105.5 CPU s, both simulator builds included. Every compared word agreed with the model: 20,132 words on Verilator and 32 on Icarus.

| case | result |
|---|---|
| +200 ppm, -200 ppm | LOCKED at word 520 (4.2 us) in both, no bit errors after lock, 32,121 and 32,134 PRBS bits without error |
| 30 dB channel | ADAPT from word 8, ADAPT_FAIL at word 4104 at the 4096-word time-out |
| idle line | NO_SIGNAL at the 2048-word time-out, never ADAPT |
| +50 ppm, -50 ppm | LOCKED at word 520 in both, all eight bins trained |
| 10 us loss of signal | LOCKED before the gap, ACQUIRE first after it, LOCKED again at the end |
| phase ramp | mean quarter step 3.20 of 1/128 UI, no bit errors |
| nearer coefficient | alpha minus h1(p) from -0.6 to +0.9 mV over the four bins |

With the DFE's hypotheses swapped (fault `dfe_hypotheses_swapped`, run on a patched copy by the bench script, on the first form with a stride of 4), the bench counted 17,018 failed checks, in the 30 dB, idle, -50 ppm, loss-of-signal and nearer-coefficient cases. The ±200 ppm loops alone do not see that fault, because on this channel d+ and d- agree on every bit. A copy whose decision count has no reset makes the Icarus case report one unknown output (`tests/test_logic_bench.py`). With a 16-word adapt window and `min_updates` of 8 the logic locks at +50 ppm at word 1416 with bins 0, 3, 4 and 7 untrained (`tests/test_rtl.py`), so the ±50 ppm case can fail.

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

kr_adapt and kr_seq were synthesised alone with `yosys -p "read_slang --top MOD rtl/MOD.sv; synth -top MOD -flatten; abc -liberty sg13g2_stdcell_typ_1p20V_25C.lib; stat"` on commit 5510531. The count includes the flip-flops as generic cells. Four copies of kr_adapt with one part taken out each split its count.

| module | cells | flip-flops |
|---|---|---|
| kr_adapt | 19,896 | 736 |
| kr_seq | 2,007 | 366 |

| part of kr_adapt | cells |
|---|---|
| terms summed by bin, accumulators, bin update, registers | about 9,450 |
| far references (four products of S_AVE and the ratio table) | 4,477 |
| eye measure (four interpolated levels and comparisons) | 3,829 |
| S_AVE sum over every bit | 2,142 |

kr_adapt is far over the 3k that the plan gave it. The remainder was not split further. It holds the routing of each quarter's two terms into the bin that its phase selects, four conditional 22-bit additions a bin, which we expect to be its largest part.

For timing, each module was mapped the same way with `dfflibmap` added, and OpenSTA read the netlist with the slow library (1.08 V, 125 C), an 8 ns clock and `set_timing_derate` of 0.95 and 1.05. The netlist is unplaced, has no wire load and was mapped for area, so the figures are only a guide. Both miss 8 ns.

| module | worst register-to-register path | slack |
|---|---|---|
| kr_adapt | 17.56 ns, from the bin turn through the accumulator select, rounding shift, addition and clamp into alpha | -9.78 ns |
| kr_seq | 10.70 ns, from the bin under check through the coefficient select, subtraction and comparison | -2.92 ns |

