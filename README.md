# kresta

kresta is the receive half of a 16 GBd NRZ port on IHP SG13G2. It is an ADC-based receiver: the input is terminated, equalised by one HBT CTLE stage and buffered into four interleaved 3-bit flash ADCs, which sample blind at two samples per UI on quadrature 8 GHz clocks (32 GS/s) with no phase adjustment. A back end recovers the clock by linear interpolation and decides the bits with a speculative one-tap DFE, whose eight phase-binned coefficients adapt by the desired-waveform technique (Abiri et al., "A 5Gb/s Adaptive DFE for 2x Blind ADC-Based CDR in 65nm CMOS", ISSCC, adaptation engine and desired waveform generator).

```
 bench driver -> pad -> ch14 trace -> pad -> rx_frontend -+-> flash_adc 0 (I)  -> encoder -> demux_cml 1:2 (ADC 0)
 800 mVppd, 50 ohm/side, PRBS7           rppd term, CTLE, +-> flash_adc 1 (Q)  -> encoder -> replica demux inputs
                                         4 follower pairs +-> flash_adc 2 (Ib) -> encoder -> replica demux inputs
                                                          +-> flash_adc 3 (Qb) -> encoder -> replica demux inputs
 bench I/Q 8 GHz +200 ppm -> clock_buffer (I, Q) -> clock_buffer per ADC -> comparators
                                                  -> clock_buffer per ADC -> encoder flip-flops
                             divider_cml (4 GHz) -> retimer (ADC 0 encoder clock, falling edge) -> ADC 0 demux clock
 encoder codes at each ADC's clock instants -> words of 256 samples -> back end (phase, DFE, adaptation) -> PRBS7 check
```

## Results

Every figure is from the schematic: no block has been drawn yet. The lane figures come from the lane bench (`benches/lane.py`) as `signoff run signoff/kresta.toml` ran it on a clean clone, every block of the data path as transistors. Each run simulated 2 words plus 2 samples after the flight time, so it shows no low error rate.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 over at least 127 bits |
| PRBS7 bits counted | 241 | 241 | 241 | 241 | at least 127 |
| lead-in bits | 15 | 15 | 15 | 15 | at most 32 |
| channel loss at 8 GHz, pads excluded | 14.23 dB | 14.23 dB | 14.23 dB | 14.23 dB | at least 14 dB |
| inner eye at the decision point after the DFE | 104.8 mV | 93.7 mV | 104.0 mV | 149.2 mV | at least 75 mV at slow |
| ADC 0 first 1:2 outputs against its encoder codes | no mismatch | no mismatch | no mismatch | no mismatch | |
| sampling phase at the first counted word | 0.251 UI | 0.251 UI | 0.250 UI | 0.250 UI | a quarter UI from the eye centre |
| highest npn13G2 Vce at the operating point | 1.45 V | 1.33 V | 1.29 V | 1.57 V | at most 1.6 V |
| lowest tail Vce at the operating point | 0.52 V | 0.50 V | 0.34 V | 0.61 V | at least 0.4 V |
| main cursor at the ADC input | 134.4 mV | 127.1 mV | 143.6 mV | 129.5 mV | 120 to 160 mV |
| first post-cursor at the ADC input | 25.8 mV | 38.5 mV | 32.5 mV | 18.1 mV | at most 40% of the main cursor |

The lowest tail at cold, a comparator slave latch, misses the 0.4 V headroom rule and is on the pending list. The front end's return loss from its own block deck (`benches/unit/rx_frontend_ac.sp`, schematic, pads included) is 12.2 dB at typical and 11.8 dB at slow and cold, against the 9 dB row, which is judged on the extracted layout once it is drawn.

The block figures are in the datasheet (`doc/datasheet.md`). Every row not met yet stands in `signoff/pending` with its reason.

| figure | file | made by |
|---|---|---|
| channel loss, ch14 and ch18, reference and SPICE form | `doc/figures/channel_loss.png` | `make channel` |
| eye at ADC 0's input | `doc/figures/lane_eye.png` | `benches/plots.py` on the typical lane run |
| link-model training of alpha[0..7] and S_AVE | `doc/figures/training.png` | `benches/plots.py` on the typical lane run |
| decision values after the DFE | `doc/figures/decisions.png` | `benches/plots.py` on the typical lane run |

## Sign-off

The project is signed off by the `signoff` command, which must be installed on the machine (it comes with the chip machine image). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which holds every row of the specification not met yet and every cell, bench and fault not built yet, each with its reason. CI (`.ci/run`) builds the back end, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Use

On a fresh chip machine, from the repository root, install the Python packages once with `python3 -m pip install -r requirements.txt`, then:

| command | what it does |
|---|---|
| `make test` | builds the back end library and runs the unit tests |
| `make lane CORNER=typical` | runs the transistor lane at one corner through `signoff sim` |
| `make lane-behavioural` | runs the same lane with behavioural stand-ins in `benches/behavioural` |
| `make channel` | writes `benches/ch14.sp` and `benches/ch18.sp` from the channel model |
| `make signoff` | runs the whole sign-off, as CI does |

The tools needed are Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest (`requirements.txt`), g++, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. A lane run takes about 30 to 50 minutes of one core at each corner; the corners run side by side in sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file (bias, rx_frontend, clock_buffer, comparator, encoder, demux_cml, divider_cml, retimer), and the levels above, flash_adc and rx_lane |
| `benches/` | the lane bench (`lane.py`), the channel decks, block decks in `benches/unit/` and behavioural stand-ins |
| `model/` | the C++ back end, bit-exact to the logic's steps |
| `kresta/` | Python for the channel, sources, code capture, measurement, the link model and the lane |
| `tests/` | unit tests, run by `make test` |
| `doc/` | interfaces, sizing notes, design review table, failures, datasheet and figures |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
