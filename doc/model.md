# IBIS-AMI model

The model is `libkresta_ami.so`, an IBIS-AMI receiver built by `make lib` from `model/kr_ami.cpp` and the same back end as the logic's reference (`model/kr_backend.cpp`, steps 1 to 7 of the kresta architecture, Digital back end). It exports the standard `AMI_Init`, `AMI_GetWave` and `AMI_Close`. Every parameter comes from block simulations at the corner being modelled, so a figure from it is a model figure on schematic blocks until the front end is drawn.

## Operation

`AMI_Init` takes the channel's impulse response and the parameter tree. It builds the front end as a state-space filter from the vector fit's poles and residues, discretised for a wave that is a straight line between points, and returns the impulse with the front end applied. It also forms the pulse of one UI at the ADC input.

`AMI_GetWave` filters the pad wave through the front end, then samples it blindly at two samples a UI on its own clock, with the frequency offset, the sinusoidal jitter and seeded random jitter. Each sample gets seeded Gaussian noise and is quantised against the seven thresholds of its own ADC (sample m belongs to ADC m mod 4). Words of 256 samples go through the back end. The returned wave holds each decision value (u - d[n-1] A) for one UI around its decision instant, delayed by 136 UI because a bit is decided only when its word is complete. The clock times are those instants less half a UI, and each call's list ends with -1. `AMI_parameters_out` gives alpha[0..7] and S_AVE after the call.

Long runs do not pass a waveform. `kr_ami_run`, in the same library and on the same handle, sends PRBS7 through the pulse that `AMI_Init` formed and returns per-word coefficients, errors and error probabilities. Because PRBS7 repeats every 127 bits, the noiseless wave is summed once over a period, so a 240 us run costs about 3 CPU s. The flight time and the tail under 1e-3 of the peak are cut from that pulse, while `AMI_GetWave` keeps the whole response.

## Parameters

| parameter | meaning | source at the corner |
|---|---|---|
| `fe_pole_re`, `fe_pole_im`, `fe_residue_re`, `fe_residue_im`, `fe_constant` | front end from pad to ADC 0 input | scikit-rf vector fit of order 14 (started as 2 real poles and 6 complex pairs) of the ac response of bias, front end and four flash ADCs, clocks held in track |
| `thresholds_mv` | 4 x 7 thresholds at the ADC input | `Lane.measured_thresholds()`, one ADC's seven tiled to all four for now |
| `noise_mv` | Gaussian noise at the ADC input, rms | `.noise` at ADC 0's centre preamp output, 10 MHz to 40 GHz, divided by the preamp gain at 100 MHz |
| `rj_ps` | random jitter of every sample, rms | 0.5 ps, the specification's floor |
| `ppm`, `sj_uipp`, `sj_freq_hz` | frequency offset and sinusoidal jitter | run settings |
| `start_ui`, `seed` | first sampling instant in UI from the start of the wave, and noise seed | run settings |
| `mu_shift`, `save_shift`, `latency`, `update_stride` | back-end registers | 8, 10, 1 and 4 |
| `alpha_preset_mv`, `s_ave_preset_mv`, `freeze` | optional starting coefficients and S_AVE, and a hold on adaptation | run settings, absent by default |

The channel impulse runs from the driver's open-circuit voltage (800 mV each polarity, 50 ohm a side, 20 ps edges) to the pad, with 150 fF pads at both ends and the receiver's own measured input (termination and input capacitance) as the load. The `.noise` deck keeps ADC 0 alone, because the default solver needs minutes on all four. At typical the preamp output noise was 1.948 mV with one ADC and 1.941 mV with four.

`make ibis` runs `model/configure.py`, which measures the typical corner and calls `pyibisami.ami.config.mk_model()` to write `kresta_ami.ami` and `kresta_ami.ibs` in `build/model`. C_comp is the rl bench's `cin_ff` at typical plus the 150 fF pad. The build runs the rl measurement on the front-end netlist that the Makefile names (`FRONTEND_NETLIST`) and stops if that run fails, and it writes C_comp in fF to one decimal, because the pyibis-ami template rounds it to 10 fF. The Makefile names the extraction of the drawn front end (`build/extracted/rx_frontend.spice`, which `signoff extract` writes first), and the build wrote 199.6 fF (49.58 fF plus the pad, `make ibis`, typical, extracted, commit d91e7ca with that Makefile change). With the schematic front end it had written 201.7 fF on commit e4046c8. The channel impulse keeps the input capacitance at 2 GHz from the model's own ac run.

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
- The front end is a vector fit of ADC 0's input over the pad voltage from the same sweep, so it is the front end of this corner and this netlist.
- The thresholds are the lane's own 4 x 7, turned so that the model's sample 0 uses the ADC of the lane's first counted sample.
- The sampling clock runs at the lane's +200 ppm, and the first sample falls at the lane's first counted sample, measured from the start of bit 0.
- The drive is the lane's PRBS7 (seed 0x7F) at 800 mV each polarity with 20 ps edges centred on the bit boundaries, held at its last bit after the lane's bits end.
- The coefficients and S_AVE are preset to the values trained on the link model and frozen, with the decision latency of 2 words that the lane uses.
- Noise and random jitter are zero, because the ngspice transient is noiseless. The zero jitter lies below the 0.5 ps floor that the corner check keeps for model figures.

The first decisions, as many as the lane decided, are labelled by the bit sent after the lane's lead-in of 16 bits and its own lag search. The AMI part costs about 1 CPU s.

On a synthetic two-pole line with a peaking front end and uneven thresholds, the model's eye equals the link model's eye on the lane's own pulse to within 0.01 mV at three start phases and first ADCs (171.1, 174.1 and 177.1 mV). The test allows 2%, because one code that flips near a threshold moves the eye by tens of millivolts.

`make lane-behavioural CORNER=typical`, which has behavioural stand-ins for the blocks, gave a lane eye of 177.93 mV and an AMI eye of 176.36 mV (0.88%) over 240 bits, with no errors on either side and a front-end fit error under 1e-8 of the peak. With the schematic front end in place of its stand-in (`SWAP=rx_frontend`, typical) the lane eye was 156.22 mV and the AMI eye 135.90 mV, an error of 13.0% against the specification's 20%, again without errors over 240 bits. The cause of this difference has not been studied. Note that the model's front end is a linear fit of the ac response, while the transient's is not linear. The whole transistor lane has not yet been run with the comparison.

## Results

Model figures on schematic block measurements, from the model bench (`benches/model.py`) as `signoff sim signoff/kresta.toml model` ran it.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| noise at the ADC input, rms | 0.402 mV | 0.445 mV | 0.387 mV | 0.387 mV | stated |
| random jitter, rms | 0.5 ps | 0.5 ps | 0.5 ps | 0.5 ps | at least 0.5 ps |
| convergence, worst of ±50 to ±200 ppm | 0.54 us | 0.59 us | 0.52 us | 0.58 us | at most 80 us |
| BER estimate, worst of ±200 ppm | under 1e-30 | under 1e-30 | under 1e-30 | under 1e-30 | under 1e-12 |
| ch18 errors after convergence (stretch) | 0 | 0 | 0 | 0 | 0 |
| bench CPU | 228 s | 180 s | 169 s | 179 s | about 120 s |

Each 160 us run decides about 2.56 million bits (2,559,488 on ch18 at typical), so its counted errors prove no low error rate by themselves. The model runs take about 50 CPU s of each corner. The rest was ngspice (175 s at typical and 133 s at slow, on a machine shared with other runs), mostly the threshold deck and the `.noise` deck's operating point on the default solver. With identical parallel branches joined and exact duplicates merged in the bench's decks, as in the lane, ngspice took 40.1 s at typical and 38.5 s at cold and the whole bench 94.3 and 92.0 CPU s (`signoff sim`), with every figure unchanged.

`make model SJ=0.3UI FOFF=200ppm` at typical gave no errors in 3,839,232 bits after convergence, a worst decision phase of 0.089 UI from the bit centre and an AMI inner eye of 104.3 mV through `AMI_GetWave` (2,048 bits with the sinusoidal jitter, the first 1,024 left out). `make ami-eye CHANNEL=ch14` at typical, with the first sample a quarter UI after the eye centre as in the lane and no sinusoidal jitter, gave 65.5 mV over 4,096 bits (the first 1,024 left out). Both eyes label each decision value by the bit sent.

With the planted fault `ctle_cap_unit_slip` (the CTLE degeneration capacitor's width entered in nanometres) the bench at typical read a main cursor of 71.4 mV, a BER estimate of 8.4e-2 (`ber_exponent` 1.08, about 107,000 errors counted in 2.56 million bits), no convergence at any offset and 177,862 errors on ch18, so `spec:ber` catches it.

`doc/figures/model_bathtub.png` shows the estimate against an offset of the decision-phase register, made by `benches/model_plots.py` at typical (model on schematic block measurements, +200 ppm, 0.3 UIpp at 10 MHz). Each point starts from settled coefficients, adapts again for 1,500 words with the offset in place and counts the next 2,500 words (about 320,000 decisions). The estimate stays under 1e-30 from -0.40 to +0.15 UI and passes 1e-12 between +0.15 and +0.20 UI.
