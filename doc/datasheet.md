# kresta receive lane datasheet

kresta receives 16 GBd NRZ on IHP SG13G2. The input is terminated to an on-chip VTERM, equalised by one emitter-degenerated HBT CTLE stage and buffered by four emitter-follower pairs into four interleaved 3-bit flash ADCs. The ADCs sample blind at two samples per UI on quadrature 8 GHz clocks, with no phase adjustment. ADC 0's codes pass a CML 1:2 clocked by a 4 GHz clock, divided from I and retimed on ADC 0's falling clock edge. The codes are decided by a back end that interpolates the decision point between the two samples of each bit and applies a speculative one-tap DFE with eight phase-binned coefficients, adapted by the desired-waveform technique.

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
| flash_adc (ladders, reference loop, 7 comparators, encoder) | 4 | 37.97 mA | benches/unit/flash_adc.sp, typical |
| comparator | 28 | 4.02 mA | benches/unit/comparator.sp, typical |
| encoder | 4 | 5.74 mA | benches/unit/encoder.sp, typical |
| demux_cml (units=12) | 3 active, 9 replica inputs | 2.94 mA | benches/unit/demux_cml.sp, typical |
| demux_cml (units=6) | 6 second-level inputs | 1.50 mA | benches/unit/demux_cml.sp, typical |
| divider_cml | 1, and 1 dummy on Q | 4.26 mA | benches/unit/divider_cml.sp, typical |
| retimer | 1 | 8.39 mA | benches/unit/retimer.sp, typical |

The sizing notes in `doc/sizing` give each block's sizes, measured figures and headroom at cold and fast.

## Lane results

LANE_TABLE

## Not yet covered

The lane is designed and closed at typical. The rows and parts that are not met or not built are listed, each with its reason, in `signoff/pending`. Among them are the lane at the slow, cold and fast corners, energy, the AMI model, the deserialiser below the first 1:2, the RTL, the front-end layout and the model bench.
