# IBIS-AMI model

The model is `libkresta_ami.so`, an IBIS-AMI receiver built by `make lib` from `model/kr_ami.cpp` and the same back end as the logic's reference (`model/kr_backend.cpp`, steps 1 to 7 of the kresta architecture, Digital back end). It exports the standard `AMI_Init`, `AMI_GetWave` and `AMI_Close`. Every parameter comes from block simulations at the corner being modelled, so a figure from it is a model figure on the netlists that were measured, with the front end extracted wherever a bench takes its layout.

## Operation

`AMI_Init` takes the channel's impulse response and the parameter tree. It builds the front end as a state-space filter from the vector fit's poles and residues, discretised for a wave that is a straight line between points, and returns the impulse with the front end applied. It also forms the pulse of one UI at the ADC input.

Each comparator decides on its own ladder tap, not on the follower output. The outer taps are about 1.2 dB down on the follower at 8 GHz and the centre tap 0.6 dB, and they lag it by 5 to 9 ps. So every comparator of every ADC gets a small filter of its own behind the front end, fitted to its tap over ADC 0's input and scaled to unit gain at DC, because the thresholds are measured at the ADC input with the input held. `AMI_Init` forms one pulse a comparator through these filters.

`AMI_GetWave` filters the pad wave through the front end and the 28 comparator filters, then samples them blindly at two samples a UI on its own clock, with the frequency offset, the sinusoidal jitter and seeded random jitter. Each sample gets seeded Gaussian noise, shared by its seven comparators, and each comparator of its ADC (sample m belongs to ADC m mod 4) compares its own wave with its threshold. The code is the number of comparators above threshold.

A tool may split the wave into calls of any length. Each sample's jitter is drawn once, and a sample that falls after the end of a call waits for the next one with the same instant. Every comparator's wave keeps its last 8 UI across calls, so a sample that straddles a call boundary interpolates between real points. With noise and jitter on, calls of 1, 37, 128 and 4,096 bits give the same decisions and the same output wave as one call (`tests/test_ami.py`). Words of 256 samples go through the back end. The returned wave holds each decision value (u - d[n-1] A) for one UI around its decision instant, delayed by 136 UI because a bit is decided only when its word is complete. The clock times are those instants less half a UI, and each call's list ends with -1. `AMI_parameters_out` gives alpha[0..7] and S_AVE after the call.

Long runs do not pass a waveform. `kr_ami_run`, in the same library and on the same handle, sends PRBS7 through the pulse that `AMI_Init` formed and returns per-word coefficients, errors and error probabilities. Because PRBS7 repeats every 127 bits, the noiseless wave of each comparator is summed once over a period, so the model bench's sixteen 240 us convergence runs took 63.9 CPU s at typical (commit 51b0922). Noise and jitter move all seven comparators of a sample together, so the error probability of a sample's code takes one Gaussian over the seven distances to threshold. Its jitter term uses the centre comparator's slope. The flight time and the tail under 1e-3 of the peak are cut from that pulse, while `AMI_GetWave` keeps the whole response.

## Parameters

| parameter | meaning | source at the corner |
|---|---|---|
| `fe_pole_re`, `fe_pole_im`, `fe_residue_re`, `fe_residue_im`, `fe_constant` | front end from pad to ADC 0 input | scikit-rf vector fit of order 14 (started as 2 real poles and 6 complex pairs) of the ac response of bias, front end and four flash ADCs, clocks held in track |
| `ladder_order`, `ladder_pole_re`, `ladder_pole_im`, `ladder_residue_re`, `ladder_residue_im`, `ladder_constant` | each comparator's input over ADC 0's input, 4 x 7 filters of `ladder_order` poles, ADC by ADC from the lowest threshold | vector fit (started as 2 real poles and 1 complex pair) of the ac response of each comparator's two ladder nodes, scaled to unit gain at DC; ADC 0's seven tiled to all four in the model bench |
| `thresholds_mv` | 4 x 7 thresholds at the ADC input | `Lane.measured_thresholds()`, one ADC's seven tiled to all four for now |
| `noise_mv` | Gaussian noise at the ADC input, rms | `.noise` at ADC 0's centre preamp output, 10 MHz to 40 GHz, divided by the preamp gain at 100 MHz |
| `rj_ps` | random jitter of every sample, rms | 0.5 ps, the specification's floor |
| `ppm`, `sj_uipp`, `sj_freq_hz` | frequency offset and sinusoidal jitter | run settings |
| `start_ui`, `seed` | first sampling instant in UI from the start of the wave, and noise seed | run settings |
| `mu_shift`, `save_shift`, `latency`, `adapt_position` | back-end registers | 8, 10, 7 and 16, the logic's |
| `alpha_preset_mv`, `s_ave_preset_mv`, `freeze` | optional starting coefficients and S_AVE, and a hold on adaptation | run settings, absent by default |

The channel impulse runs from the driver's open-circuit voltage (800 mV each polarity, 50 ohm a side, 20 ps edges) to the pad, with 150 fF pads at both ends and the receiver's own measured input (termination and input capacitance) as the load. The `.noise` deck keeps ADC 0 alone, because the default solver needs minutes on all four. At typical the preamp output noise was 1.948 mV with one ADC and 1.941 mV with four.

`make ibis` runs `model/configure.py`, which measures the typical corner and calls `pyibisami.ami.config.mk_model()` to write `kresta_ami.ami` and `kresta_ami.ibs` in `build/model`. C_comp is the rl bench's `cin_ff` at typical plus the 150 fF pad. The build runs the rl measurement on the front-end netlist that the Makefile names (`FRONTEND_NETLIST`) and stops if that run fails, and it writes C_comp in fF to one decimal, because the pyibis-ami template rounds it to 10 fF. The Makefile names the extraction of the drawn front end (`build/extracted/rx_frontend.spice`, which `signoff extract` writes first), and the build wrote 202.6 fF (52.56 fF plus the pad, `make ibis`, typical, extracted, commit ae65d0d). With the schematic front end it had written 201.7 fF on commit e4046c8. The channel impulse keeps the input capacitance at 2 GHz from the model's own ac run.

## Convergence

Each offset of ±50, 100, 150 and 200 ppm runs twice for 240 us, once from presets 1.5 LSB (75 mV) above the coefficients expected from the pulse and once from 1.5 LSB below. The expected late coefficient is h1 at its phase. The expected early coefficient is h1 - h0 + D, because it adapts only on transitions. No training pattern and no sinusoidal jitter are used, but the noise and random jitter are.

- The final value of a run is the mean of its last 80 us.
- Both runs must reach finals within half an LSB of each other, and each preset must start more than 1 LSB from their common final.
- The figure is the last time any coefficient lies outside 1 LSB of the common final, the worse of the two runs.
- A run whose band is broken in its last 80 us fails, and a failed offset is counted as 240 us.

The band of 1 LSB is wide against the presets. A run with mu divided by 8 settles in 2.4 us and one with mu divided by 128 in 39 us, so the slow-adaptation case of the review still passes and stays a listed miss in `tests/test_ami.py`.

## BER estimate

The estimate is statistical and is made on two runs of 160 us at +200 and -200 ppm, each with 0.3 UIpp of sinusoidal jitter at 10 MHz, from zero coefficients. Only decisions after the run's own convergence time count. It assumes the following:

- Each sample carries Gaussian noise of sigma_n (the `.noise` figure) and random jitter of sigma_t (0.5 ps), which enters as the wave's local slope times sigma_t. The two add in quadrature.
- For every decision the model sums, over the eight codes of each of its two samples, the exact probability that the interpolated value with the coefficients of that moment gives the wrong bit, with the previous bit taken as right.
- DFE error propagation is bounded by doubling that mean.
- Each sample adds the encoder's code-error rate, held as 0 because it has not been measured on the lane's encoder.
- Terms under about 2e-33 are left out, so an estimate under 1e-30 reads as 30 in `ber_exponent`.

With 40 mV of noise on a synthetic corner, the summed probability came within 5% of the errors counted in the same run, which checks the sum without the doubling.

## Agreement with the lane

The lane bench compares the model's inner eye with the transistor lane's on the same run. After its decision it calls `Lane.ami_agreement`, which reads the lane's own ac sweep and calls `kresta.ami.lane_eye` and then `kresta.ami.eye_error_pct`. The bench prints `ami_eye_mv` and `ami_eye_error_pct`, which is 100 |eye_ami - eye_transistor| / eye_transistor. A transistor eye that is closed (zero or negative) gives no height to compare, so the bench stops there.

The model runs under the lane's conditions:

- The channel is the lane's pad voltage over the driver's open-circuit voltage, taken from the ac sweep (80 MHz to 32 GHz in 80 MHz steps) and zero above it. The lowest point's magnitude stands in for DC, because the line's flight time (about 2.4 ns on ch14) has already turned its phase at 80 MHz.
- The front end is a vector fit of ADC 0's input over the pad voltage from the same sweep, so it is the front end of this corner and this netlist. Each of the 28 comparators adds its own filter, fitted to the same sweep's voltage across its two ladder nodes over ADC 0's input.
- The thresholds are the lane's own 4 x 7, turned so that the model's sample 0 uses the ADC of the lane's first counted sample.
- The sampling clock runs at the lane's +200 ppm. Its first edge falls at the lane's first counted sample, the rising crossing of that ADC's clock, measured from the start of bit 0, and every comparator samples its own wave at the measured aperture, which lies before the clock edge.
- The drive is the lane's PRBS7 (seed 0x7F) at 800 mV each polarity with 20 ps edges centred on the bit boundaries, held at its last bit after the lane's bits end.
- The coefficients and S_AVE are preset to the values trained on the link model and frozen, with the decision latency of 3 words that the lane uses.
- Noise and random jitter are zero, because the ngspice transient is noiseless. The zero jitter lies below the 0.5 ps floor that the corner check keeps for model figures.

The first decisions, as many as the lane decided, are labelled by the bit sent after the lane's lead-in of 16 bits and its own lag search. The AMI part costs about 1 CPU s.

### Comparator aperture

A comparator does not sample its input at the rising crossing of its ADC's clock. Its preamp delays the tap, so the latch holds the tap as it was some picoseconds before the edge. The lane bench measures this in the clock delay deck, which holds the I clock path with ADC 0 and its comparators. After the 20 periods that give the clock delay, ADC 0's input steps from -60 to +60 mV once a period (10 ps edges), each step 1 ps later against the clock than the one before, over 40 periods. The aperture lies halfway between the latest step whose centre-tap crossing the centre comparator still decided high and the earliest that it decided low. A sweep that is decided alike throughout, or out of order, fails the bench. The one figure stands for all 28 comparators.

### Results

| corner | front end | transistor eye | AMI eye | error | aperture | run |
|---|---|---|---|---|---|---|
| typical | schematic | 105.77 mV | 140.89 mV | 33.2% | -14.9 ps | c44ab0e |
| slow | schematic | 96.76 mV | 86.34 mV | 10.77% | -17.8 ps | c44ab0e |
| typical | extracted | 96.53 mV | 100.42 mV | 4.03% | -14.9 ps | 51b0922 |
| slow | extracted | 20.13 mV | 60.83 mV | 202.14% | -17.8 ps | 8ce761b |
| cold | extracted | 57.01 mV | 83.69 mV | 46.8% | -17.2 ps | 51b0922 |
| fast | extracted | 80.31 mV | 135.86 mV | 69.15% | -12.3 ps | 51b0922 |

Each row is one `signoff sim signoff/kresta.toml lane --corner C` run on the commit named (8ce761b differs from 51b0922 only in notes and a fault patch), with 240 bits counted and no errors on either side. The specification asks for at most 20% at every corner, judged with the extracted front end, so the row is met at typical only. Before this change the clean-clone run read 22.13, 0.31, 17.64 and 10.47% on the schematic at typical, slow, cold and fast.

With the extracted front end the transistor eye fell to 20.13 mV at slow, 57.01 mV at cold and 80.31 mV at fast, without errors, while the model's fell far less, and the cause of those three misses was not studied. The aperture sweep lengthens the clock delay deck from 20 to 61 periods, which took 56, 66 and 82 CPU s at cold, typical and fast with the extracted front end, against 26 CPU s at typical before.

With one decision value quantised on 3-bit codes, the inner eye over 240 bits moves in steps of tens of millivolts when a single code or a single phase bin changes. With the schematic front end at typical both effects set the figure:

- Before the comparator filters and the aperture, the model's eye (82.37 mV against 105.77 mV, 22.13%) was set by a zero decided from samples 69 and 70 after the lane's first counted sample. Sample 70, on ADC 2, lay 0.009 mV above ADC 2's static threshold t3 (-50.13 mV) and was quantised one code high. Quantised one code lower, it alone gave 108.57 mV.
- Those samples were not the lane's. The model sampled the follower output at the clock edge, while the comparators sample their taps 14.9 ps before it and the taps lag the follower by 5 to 9 ps. The lane's decisions therefore fell about 0.72 of a sample later than the model's.
- With the filters and the aperture, the model's decisions fall within 0.02 of a sample of the lane's. The model's lowest one (60.83 mV) takes the same codes and value as the lane's decision of that bit. Its highest zero (-80.06 mV against -60.83 mV on the same codes) lies 0.016 of a sample earlier, across the edge of a phase bin where the first-tap coefficient steps by about 20 mV.
- The lane's own lowest one (44.94 mV) comes from ADC 0's comparator at t5 (+49.9 mV), which decided low at sample 88 while its tap stood 7.5 mV above zero at the aperture. This clocked behaviour is not in the model.

These sample figures come from the saved vectors of a lane run at typical on c11942e with every comparator's taps and outputs added to its saved vectors (schematic), read by an analysis script that is not kept. That run's transistor figures were those of the clean-clone run.

On a synthetic two-pole line with a peaking front end and uneven thresholds, the model's eye equals the link model's eye on the lane's own pulse to within 0.01 mV at three start phases and first ADCs (171.1, 174.1 and 177.1 mV). The test allows 2%, because one code that flips near a threshold moves the eye by tens of millivolts.

`make lane-behavioural CORNER=typical`, which has behavioural stand-ins for the blocks, gave a lane eye of 177.93 mV and an AMI eye of 176.36 mV (0.88%) over 240 bits, with no errors on either side and a front-end fit error under 1e-8 of the peak. With the schematic front end in place of its stand-in (`SWAP=rx_frontend`, typical) the lane eye was 156.22 mV and the AMI eye 135.90 mV, an error of 13.0% against the specification's 20%, again without errors over 240 bits. The cause of this difference has not been studied. Note that the model's front end is a linear fit of the ac response, while the transient's is not linear.

## Results

Model figures from the model bench (`benches/model.py`) as `signoff sim signoff/kresta.toml model --corner C` ran it, with the extracted front end, the comparator filters and a decision latency of 2. Typical ran on commit 51b0922 and the other corners on 5fa93a5, whose code is the same.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| noise at the ADC input, rms | 0.374 mV | 0.424 mV | no figure | 0.353 mV | stated |
| random jitter, rms | 0.5 ps | 0.5 ps | no figure | 0.5 ps | at least 0.5 ps |
| convergence, worst of ±50 to ±200 ppm | 240 us (failed at -50 ppm) | 2.41 us | no figure | 0.6 us | at most 80 us |
| BER estimate, worst of ±200 ppm | under 1e-30 | 4.91e-6 | no figure | under 1e-30 | under 1e-12 |
| ch18 errors after convergence (stretch) | 0 | 1,025 | no figure | 0 | 0 |
| bench CPU | 132 s | 164 s | failed | 169 s | about 120 s |

With the reduced adaptation of the logic (one adapting bit a quarter, bin turns, L = 7) the bench at typical read converge_us = 3.85, ber_exponent = 30, 4,131 ch18 errors after convergence, 0.385 mV of noise and 105.5 CPU s (`signoff sim signoff/kresta.toml model --corner typical` on commit 7510694, schematic front end because the build held no extraction). The other corners have not been run with this form.

At cold the bench's noise deck found no operating point with the extracted front end (every node NaN), so the bench stopped. At slow the run at +200 ppm counted 5 errors in 2.56 million decisions, and the comparator filters set the estimate: rerun on the bench's own measurements by a script that is not kept, the same run without them gave 3.9e-38, while ch18 still gave 140 errors. With one filter to the ADC input, latency 1 and the schematic front end, the bench had read 0.54, 0.59, 0.52 and 0.58 us of convergence, BER estimates under 1e-30 and no ch18 errors at typical, slow, cold and fast.

At typical and -50 ppm the run from the upper preset locks with bins 3 and 7 at about 133 and 50 mV and keeps making errors, while the run from the lower preset and a run from zero settle. The failure notes give the details. The other offsets settle in 0.7 to 0.8 us, except -100 ppm at 53.6 us.

Each 160 us run decides about 2.56 million bits (2,559,488 on ch18 at typical), so its counted errors prove no low error rate by themselves. The model runs took about 50 CPU s of each corner with one filter to the ADC input, and the convergence runs alone 63.9 CPU s at typical with the comparator filters. The rest was ngspice (175 s at typical and 133 s at slow, on a machine shared with other runs), mostly the threshold deck and the `.noise` deck's operating point on the default solver. With identical parallel branches joined and exact duplicates merged in the bench's decks, as in the lane, ngspice took 40.1 s at typical and 38.5 s at cold and the whole bench 94.3 and 92.0 CPU s (`signoff sim`), with every figure unchanged.

`make model SJ=0.3UI FOFF=200ppm` at typical gave no errors in 3,839,232 bits after convergence and a worst decision phase of 0.089 UI from the bit centre, with the earlier model, and was not rerun with the present one.

`make ami-eye CHANNEL=ch14 FOFF=F` first runs the model from zero coefficients for 240 us at that offset, then starts `AMI_GetWave` from the means of that run's last 80 us and keeps it adapting. The first sample falls a quarter UI after the eye centre, there is no sinusoidal jitter, the first 1,024 decisions are left out, and the count covers at least one UI of phase drift (19,971 bits at ±50 ppm, 4,971 at ±200 ppm). Each decision value is labelled by the bit sent. On commit 8ce761b at typical, with schematic block measurements, it read the following:

| offset | +50 ppm | -50 ppm | +200 ppm | -200 ppm |
|---|---|---|---|---|
| AMI inner eye | 79.55 mV | 80.50 mV | 81.80 mV | 84.97 mV |

The four lie within 5.5 mV (6.4% of the largest). The test in `tests/test_ami.py` holds the four offsets on a synthetic corner within 10% of the largest, where reading from zero coefficients after 1,024 bits spread them over 50.2 to 72.7 mV.

With the planted fault `ctle_cap_unit_slip` (the CTLE degeneration capacitor's width entered in nanometres) the bench at typical, on the schematic front end and the earlier model, read a main cursor of 71.4 mV, a BER estimate of 8.4e-2 (`ber_exponent` 1.08, about 107,000 errors counted in 2.56 million bits), no convergence at any offset and 177,862 errors on ch18, so `spec:ber` caught it. With the front end drawn, the bench simulates its extraction and the schematic slip reaches no bench, so the fault is on the pending list.

`doc/figures/model_bathtub.png` shows the estimate against an offset of the decision-phase register, made by `benches/model_plots.py` at typical (model on schematic block measurements, +200 ppm, 0.3 UIpp at 10 MHz). Each point starts from settled coefficients, adapts again for 1,500 words with the offset in place and counts the next 2,500 words (about 320,000 decisions). The estimate stays under 1e-30 from -0.40 to +0.15 UI and passes 1e-12 between +0.15 and +0.20 UI.
