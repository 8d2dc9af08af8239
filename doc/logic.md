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

We use L = 2 and an update stride of 4, the model's defaults.

- The coefficients are updated when the next word enters stage 3, so word k is decided with the updates of words up to k - 2. The same rule holds when words do not arrive back to back. Stage 4 uses the coefficients that decided its own word, which stage 3 passes on.
- Only bits with n = 0 mod 4 adapt. They sit at slots j = 2, 6, .. 30 of every quarter, so each quarter has eight candidates whose neighbours n - 1 and n + 1 are in the same quarter. The last bit of a word (n = 126) never adapts, so no late term is carried into the next word.
- Within a quarter the bin, the fraction and both references are fixed, so the accumulator of a quarter is 2^14 times a short sum of signed samples plus the update count times (reference - alpha). This is exactly the model's sum of per-update terms.
- A freeze (CONTROL bit 1) holds alpha and S_AVE for every word that enters with it, and drops the pending update, as the model does. An override loads alpha[0..7] and S_AVE from their registers and drops the pending update. It must be given while no word is in flight.

## Bring-up

The sequencer steps once for each word that leaves stage 4. A word has signal when S_AVE is at least 2 units (50 mV) and its crossing count lies between the floor and the ceiling. Eight words in a row with signal, or without, count as found or lost.

| state | code | leaves for |
|---|---|---|
| RESET | 0 | ACQUIRE on the next word while enable is set |
| ACQUIRE | 1 | ADAPT when the signal is found, NO_SIGNAL at the acquire time-out |
| ADAPT | 2 | LOCKED at the end of a window that passes, ADAPT_FAIL at the adapt time-out, ACQUIRE when the signal is lost |
| LOCKED | 3 | ACQUIRE when the signal is lost (adaptation continues) |
| NO_SIGNAL | 4 | ADAPT when the signal is found |
| ADAPT_FAIL | 5 | RESET only, by clearing enable or by a restart command |

A window of ADAPT passes when every bin that took an update in the window took at least `min_updates`, no coefficient moved more than `step_limit` across the window, and the eye measure summed over the window is at most `eye_limit`. The eye measure counts the adapting bits whose |u - d[n-1] A| is under S_AVE/4. The trained mask in STATUS holds the bins that reached `min_updates` in the last window. A channel beyond reach settles its coefficients but not its eye, so it ends in ADAPT_FAIL.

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
| nearer coefficient (R2) | Verilator | 4 x 300 | raised-cosine pulse, 0 ppm, 20 mV rms, early sample at the centre of each bin, nearer alpha within 5 mV of h1(p) |

The 30 dB case raises the front end's gain until its pulse peaks as high as the 14 dB one (135 mV). With the gain of the 14 dB case its S_AVE stays under 2 units and the sequencer rightly reports NO_SIGNAL.

We ran the bench with `signoff sim signoff/kresta.toml logic` (RTL, no corner). It printed failures = 0 and unknown_outputs = 0 and took 106 CPU s, both simulator builds included. Every compared word agreed with the model: 16,532 words on Verilator and 32 on Icarus.

| case | result |
|---|---|
| +200 ppm, -200 ppm | LOCKED at word 520 (4.2 us) in both, no bit errors after lock, 32,121 and 32,134 PRBS bits without error |
| 30 dB channel | ADAPT from word 8, ADAPT_FAIL at word 4104 at the 4096-word time-out |
| idle line | NO_SIGNAL at the 2048-word time-out, never ADAPT |
| +50 ppm, -50 ppm | LOCKED at words 1288 and 520, all eight bins trained |
| 10 us loss of signal | LOCKED before the gap, ACQUIRE first after it, LOCKED again at the end |
| phase ramp | mean quarter step 3.20 of 1/128 UI, no bit errors |
| nearer coefficient | alpha minus h1(p) from -1.4 to +3.6 mV over the four bins |

With the DFE's hypotheses swapped (fault `dfe_hypotheses_swapped`, run on a patched copy by the bench script), the bench counted 17,018 failed checks, in the 30 dB, idle, -50 ppm, loss-of-signal and nearer-coefficient cases. The ±200 ppm loops alone do not see that fault, because on this channel d+ and d- agree on every bit. A copy whose decision count has no reset makes the Icarus case report one unknown output (`tests/test_logic_bench.py`). With a 16-word adapt window the logic locks at +50 ppm with bins 0 and 4 untrained (`tests/test_rtl.py`), so the ±50 ppm case can fail.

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
