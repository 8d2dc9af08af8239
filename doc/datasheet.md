# kresta receive lane datasheet

kresta receives 16 GBd NRZ on IHP SG13G2. The input is terminated to an on-chip VTERM, equalised by one emitter-degenerated HBT CTLE stage and buffered by four emitter-follower pairs into four interleaved 3-bit flash ADCs. The ADCs sample blind at two samples per UI on quadrature 8 GHz clocks, with no phase adjustment. Each encoder corrects single bubbles and retimes its Gray bits with two flip-flops on a clock branch of its own before forming binary, so a code leaves it two clock periods after its sample. ADC 0's codes pass a CML 1:2 clocked by a 4 GHz clock, divided from I and retimed on the falling edge of ADC 0's encoder clock. The codes are decided by a back end that interpolates the decision point between the two samples of each bit and applies a speculative one-tap DFE with eight phase-binned coefficients, adapted by the desired-waveform technique.

Every figure below is from the schematic (no layout has been drawn), in ngspice 45 with the kit's models, and names the run that made it.

## Ports of rx_lane

| port | direction | description |
|---|---|---|
| inp, inn | in | data input after the pads, terminated 2 x 50 ohm to VTERM = 0.76 vcc |
| ckip, ckin | in | I clock, 8 GHz, terminated 100 ohm differential |
| ckqp, ckqn | in | Q clock, 8 GHz, lagging I by 90 degrees |
| vcc_bias, vcc_fe, vcc_ck, vcc_adc, vcc_div, vcc_dmx | supply | 2.5 V, one per block kind |
| vss | supply | ground |

ADC codes, ADC 0's first 1:2 outputs and the retimed 4 GHz clock are probed as inner nets by the lane bench.

## Blocks at typical

| block | copies in the lane | supply current | run |
|---|---|---|---|
| bias | 1 | 1.72 mA | benches/unit/bias.sp, typical |
| rx_frontend | 1 | 21.2 mA | benches/unit/rx_frontend_tran.sp, typical |
| clock_buffer, input (units=24) | 2 | 6.04 mA | benches/unit/clock_buffer.sp, typical |
| clock_buffer, ADC driver (units=52) | 4 | 13.07 mA | benches/unit/clock_buffer.sp, typical |
| clock_buffer, encoder branch (units=24) | 4 | 6.04 mA | benches/unit/clock_buffer.sp, typical (as the input buffer) |
| flash_adc (ladders, reference loop, 7 comparators, encoder) | 4 | 37.97 mA | benches/unit/flash_adc.sp, typical |
| comparator | 28 | 4.02 mA | benches/unit/comparator.sp, typical |
| encoder | 4 | 22.40 mA | benches/unit/encoder.py, typical |
| demux_cml (units=12) | 3 active, 9 replica inputs | 2.94 mA | benches/unit/demux_cml.sp, typical |
| demux_cml (units=6) | 6 second-level inputs | 1.50 mA | benches/unit/demux_cml.sp, typical |
| divider_cml | 1, and 1 dummy on Q | 4.26 mA | benches/unit/divider_cml.sp, typical |
| retimer | 1 | 8.39 mA | benches/unit/retimer.sp, typical |

The sizing notes in `doc/sizing` give each block's sizes, measured figures and headroom at cold and fast.

## Lane results

Lane bench (`benches/lane.py`), every block of the data path as transistors, schematic, as `signoff run signoff/kresta.toml` ran it on a clean clone. Each run carries 2 words plus 2 samples after the flight time, so it proves no low error rate.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 |
| PRBS7 bits counted | 241 | 241 | 241 | 241 | at least 127 |
| lead-in bits | 15 | 15 | 15 | 15 | at most 32 |
| channel loss at 8 GHz | 14.23 dB | 14.23 dB | 14.23 dB | 14.23 dB | at least 14 dB |
| inner eye after the DFE | 104.8 mV | 93.7 mV | 104.0 mV | 149.2 mV | at least 75 mV (at slow) |
| ADC 0 first 1:2 against encoder codes | no mismatch | no mismatch | no mismatch | no mismatch | |
| sampling phase at the first counted word | 0.251 UI | 0.251 UI | 0.250 UI | 0.250 UI | a quarter UI |
| main cursor at the ADC input | 134.4 mV | 127.1 mV | 143.6 mV | 129.5 mV | 120 to 160 mV |
| first post-cursor at the ADC input | 25.8 mV | 38.5 mV | 32.5 mV | 18.1 mV | at most 40% of main |
| measured thresholds th_1 .. th_7 (mV) | -150.3 .. 150.7 | -150.2 .. 150.5 | -151.0 .. 151.3 | -149.9 .. 150.3 | k x 50 mV |
| clock delay, bench pin to ADC 0 clock | 16.3 ps | 21.4 ps | 19.1 ps | 12.7 ps | |
| highest Vce at the operating point | 1.45 V | 1.33 V | 1.29 V | 1.57 V | at most 1.6 V |
| lowest tail Vce at the operating point | 0.52 V | 0.50 V | 0.34 V | 0.61 V | at least 0.4 V |
| CPU time of the run | 3197 s | 3049 s | 1833 s | 1774 s | |

The cold tail (a comparator slave latch) misses the 0.4 V headroom rule and is on the pending list. The link model adapted the eight coefficients over 400 words (51 200 samples) at +200 ppm with no errors at each corner before the lane was decided. At typical the trained coefficients were 4.9, 22.2, 50.2, 27.8, 21.0, 11.4, 3.8 and -3.0 mV with S_AVE 128.9 mV.

![eye at ADC 0 input](figures/lane_eye.png)
![training](figures/training.png)
![decision values](figures/decisions.png)

The figures come from the typical lane run through `benches/plots.py`. The training trace is the link model's, with the response and thresholds that the lane measured at typical.

## Not yet covered

The lane closes at all four corners on the schematic. The rows and parts that are not met or not built are listed, each with its reason, in `signoff/pending`. Among them are energy, the AMI model, the deserialiser below the first 1:2, the RTL, the front-end layout and the model bench.
