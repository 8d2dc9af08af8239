# kresta

kresta is the receive half of a 16 GBd NRZ port on IHP SG13G2. It is an ADC-based receiver: the input is terminated, equalised by one HBT CTLE stage and buffered into four interleaved 3-bit flash ADCs, which sample blind at two samples per UI on quadrature 8 GHz clocks (32 GS/s) with no phase adjustment. A back end recovers the clock by linear interpolation and decides the bits with a speculative one-tap DFE, whose eight phase-binned coefficients adapt by the desired-waveform technique (Abiri et al., "A 5Gb/s Adaptive DFE for 2x Blind ADC-Based CDR in 65nm CMOS", ISSCC, adaptation engine and desired waveform generator).

```
 bench driver -> pad -> ch14 trace -> pad -> rx_frontend -+-> flash_adc 0 (I)  -> encoder -> demux_cml 1:2 (ADC 0)
 800 mVppd, 50 ohm/side, PRBS7           rppd term, CTLE, +-> flash_adc 1 (Q)  -> encoder -> replica demux inputs
                                         4 follower pairs +-> flash_adc 2 (Ib) -> encoder -> replica demux inputs
                                                          +-> flash_adc 3 (Qb) -> encoder -> replica demux inputs
 bench I/Q 8 GHz +200 ppm -> clock_buffer (I, Q) -> clock_buffer per ADC -> comparators
                             divider_cml (4 GHz) -> retimer (ADC 0 clock, falling edge) -> ADC 0 demux clock
 encoder codes at each ADC's clock instants -> words of 256 samples -> RTL kr_top (phase, DFE, adaptation) -> bits sent
```

## Results

Every figure is from the schematic: no block has been drawn yet. The lane figures come from the lane bench (`benches/lane.py`), every block of the data path as transistors, run by `signoff run` at each corner. The captured codes are decided by the RTL (a Verilator build of `rtl/`), with the coefficients and S_AVE that the RTL found on the link model at that corner. The bench compares the decided bits with the bits sent and labels each decision value by the bit sent. Each run simulated 2 words plus 2 samples after the flight time, so it shows no low error rate.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 over at least 127 bits |
| bits counted | 240 | 240 | 240 | 240 | at least 127 |
| lead-in bits | 16 | 16 | 16 | 16 | at most 32 |
| channel loss at 8 GHz, pads excluded | 14.23 dB | 14.23 dB | 14.23 dB | 14.23 dB | at least 14 dB |
| inner eye at the decision point after the DFE | 105.8 mV | 96.8 mV | 107.5 mV | 128.3 mV | at least 75 mV at slow |
| AMI model's inner eye on the same run (model) | 82.4 mV | 96.5 mV | 88.5 mV | 141.8 mV | |
| AMI eye (model) against the transistor eye (schematic) | 22.1% | 0.3% | 17.6% | 10.5% | at most 20% |
| ADC 0 first 1:2 outputs against its encoder codes | no mismatch | no mismatch | no mismatch | no mismatch | |
| capture setup and hold at ADC 0's first 1:2 | 33.0 and 75.2 ps | 14.7 and 78.5 ps | 25.3 and 76.0 ps | 34.8 and 73.4 ps | |
| sampling phase at the first counted word | 0.268 UI | 0.273 UI | 0.270 UI | 0.263 UI | a quarter UI from the eye centre |
| highest npn13G2 Vce at the operating point | 1.45 V | 1.34 V | 1.29 V | 1.58 V | at most 1.6 V |
| lowest tail Vce at the operating point | 0.58 V | 0.55 V | 0.42 V | 0.64 V | at least 0.4 V |
| CPU time of the lane bench | 1034 s | 1002 s | 1280 s | 1269 s | at most 1,300 s (design review P4) |

These lane figures come from the clean-clone run of `.ci/run`, with each ADC's clock spine and ADC 0's first 1:2 clock AC-coupled and re-biased (design review L5) and the follower tails' collectors behind 125 ohm. At typical the AMI eye sits one decision level below the transistor eye, so `ami_agreement` is not met there and stands on the pending list. The capture setup at slow is under the 25 ps that the design review asks for. It is on the pending list, with the repair that was built but is not in the lane yet. The rl bench (`benches/rl.py`, `signoff sim` on commit e4046c8, schematic, pads included) reads a worst return loss of 12.23, 11.79, 11.82 and 12.53 dB at typical, slow, cold and fast, against the 9 dB row, which is judged on the extracted layout once it is drawn.

With the drawn front end taken from its extraction in place of its schematic (`signoff sim` at each corner on daf58a6 and 70ab660, extracted), the lane keeps 0 errors over 240 bits at every corner, but its inner eye at slow falls to 20.13 mV, because the CTLE outputs carry about 120 fF of wiring each against the 15 fF assumed, and its CPU time is 1,427, 1,329, 1,593 and 1,699 s at typical, slow, cold and fast on a loaded machine. Both stand on the pending list, and the figures are in the datasheet.

The adc bench (`benches/adc.py`, schematic) measures one flash ADC's seven clocked thresholds at the follower input, with the front end, the ADC's clock driver and its next stages, and runs a memory test of the comparators (`doc/sizing/flash_adc.md`). The corner figures are on nominal devices, and the mismatch figure is the worst of 16 fixed-seed samples at typical, all from the clean-clone run of `.ci/run` (`signoff run`), schematic.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| worst threshold error against k x 50 mV, nominal devices | 3.44 mV | 5.39 mV | 4.73 mV | 3.86 mV | at most 8 mV |
| worst threshold error, 16 mismatch samples | 13.08 mV (3 samples over 8 mV) | | | | at most 8 mV in every sample |
| highest npn13G2 Vce, operating point and threshold visits | 1.486 V | 1.411 V | 1.478 V | 1.591 V | at most 1.6 V |
| ±1 mV samples after ±200 mV decided with the previous sign | 14 of 14 | 14 of 14 | 14 of 14 | 0 of 14 | none (design review L2) |

The threshold mismatch row is not met by the present comparator and stands on the pending list with its figures. So does the memory test, where at typical every comparator's own taps still carry the previous sample's sign at its clock edge, so the follower and ladder fail it before the comparator does.

The logic bench (`benches/logic/run.py`, RTL on Icarus and Verilator, no corner) closes the RTL around the link model and compares every word with the C++ back end. It gave 0 failed checks and 0 unknown outputs after reset in 106 CPU s. The logic and its size are described in `doc/logic.md`.

The model bench (`benches/model.py`) measures the front end, one ADC's thresholds and the noise at the corner on the schematic and runs the IBIS-AMI model (`doc/model.md`). Its figures are model figures, from `signoff sim signoff/kresta.toml model` at each corner after its noise deck was given a 1 Tohm shunt on every node (its operating point had failed at cold with the re-biased spine). The BER estimate carries no code-error term for the encoder, which is on the pending list.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| convergence, worst of ±50 to ±200 ppm from two presets | 0.54 us | 0.60 us | 0.53 us | 0.58 us | at most 80 us |
| estimated BER at ±200 ppm with 0.3 UIpp at 10 MHz | under 1e-30 | under 1e-30 | under 1e-30 | under 1e-30 | under 1e-12 |
| noise assumed, rms (random jitter 0.5 ps rms) | 0.401 mV | 0.444 mV | 0.386 mV | 0.386 mV | stated |
| ch18 errors after convergence (stretch) | 0 | 0 | 0 | 0 | 0 |

The block figures are in the datasheet (`doc/datasheet.md`). Every row not met yet stands in `signoff/pending` with its reason.

| figure | file | made by |
|---|---|---|
| channel loss, ch14 and ch18, reference and SPICE form | `doc/figures/channel_loss.png` | `make channel` |
| eye at ADC 0's input | `doc/figures/lane_eye.png` | `benches/plots.py` on the typical lane run |
| link-model training of alpha[0..7] and S_AVE | `doc/figures/training.png` | `benches/plots.py` on the typical lane run |
| decision values after the DFE | `doc/figures/decisions.png` | `benches/plots.py` on the typical lane run |
| model BER estimate against the decision-phase offset, typical | `doc/figures/model_bathtub.png` | `benches/model_plots.py` |

## Sign-off

The project is signed off by the `signoff` command, which must be installed on the machine (it comes with the chip machine image). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which holds every row of the specification not met yet and every cell, bench and fault not built yet, each with its reason. CI (`.ci/run`) builds the libraries and the IBIS-AMI files (`make all`), runs the tests and then `signoff run` on each configuration in `signoff/`.

## Use

On a fresh chip machine, from the repository root, install the Python packages once with `python3 -m pip install -r requirements.txt`, then:

| command | what it does |
|---|---|
| `make lib` | builds the back end library and the IBIS-AMI library `libkresta_ami.so` in `build/model` |
| `make ibis` | measures the front end at typical, C_comp included, and writes `kresta_ami.ami` and `kresta_ami.ibs` beside the library |
| `make test` | builds the libraries and runs the unit tests |
| `make gds` | draws the front end's layout, `build/gds/rx_frontend.gds` (also part of `make all`) |
| `make layout` | draws the front end and runs its own sign-off (DRC, LVS, extraction, input capacitance) and `signoff extract` |
| `make model SJ=0.3UI FOFF=200ppm` | measures the blocks at `CORNER`, runs the link model through the AMI library and prints its figures |
| `make ami-eye CHANNEL=ch14` | measures the blocks at `CORNER` and prints the AMI model's inner eye through `AMI_GetWave` |
| `make lane CORNER=typical` | runs the transistor lane at one corner through `signoff sim` |
| `make rl CORNER=typical` | runs the return-loss bench at one corner through `signoff sim` |
| `make lane-behavioural` | runs the same lane with behavioural stand-ins in `benches/behavioural` |
| `make channel` | writes `benches/ch14.sp` and `benches/ch18.sp` from the channel model |
| `make rtl` | builds the Verilator decider of the logic, `build/rtl/libkresta_rtl.so` |
| `make logic` | runs the logic bench (cocotb on Icarus and Verilator) through `signoff sim` |
| `make crossed` | runs the block decks at slow, cold and three crossed corners, outside CI (`DECKS=` picks them) |
| `make signoff` | runs the whole sign-off, as CI does |

The tools needed are Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest, cocotb, pyibis-ami, gdstk and klayout (`requirements.txt`), g++, ngspice 45, Icarus Verilog 13, Verilator 5, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. A lane run takes about 22 to 30 minutes of one core at each corner; the corners run side by side in sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file (bias, rx_frontend, clock_buffer, comparator, encoder, demux_cml, divider_cml, retimer), and the levels above, flash_adc and rx_lane |
| `layout/` | the front end's layout script |
| `benches/` | the lane bench (`lane.py`), the model bench (`model.py`), the logic bench (`logic/`), the channel decks, block decks in `benches/unit/` and behavioural stand-ins |
| `rtl/` | the logic in SystemVerilog, one module a file, and the Verilator harness of its decider |
| `model/` | the C++ back end, bit-exact to the logic's steps, the IBIS-AMI library built on it and its configurator |
| `kresta/` | Python for the channel, sources, code capture, measurement, the link model and the lane |
| `tests/` | unit tests, run by `make test` |
| `doc/` | interfaces, sizing notes, design review table, failures, datasheet and figures |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
