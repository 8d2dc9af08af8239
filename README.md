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

The front end (termination, CTLE and followers) is drawn, and every bench that carries it simulates its extraction (capacitance only). Every other block is simulated from its schematic. The figures come from the clean-clone run of `.ci/run` on commit 8c4cbe0 (`signoff run` on each configuration), with the benches side by side on 8 cores and other work on the machine.

### Lane

The lane bench (`benches/lane.py`) runs every block of the data path as transistors at each corner. The captured codes are decided by the RTL (a Verilator build of `rtl/`), with the coefficients and S_AVE that the RTL found on the link model at that corner. The bench compares the decided bits with the bits sent and labels each decision value by the bit sent. Each run simulated 2 words plus 2 samples after the flight time, so it shows no low error rate.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 over at least 127 bits |
| bits counted | 240 | 240 | 240 | 240 | at least 127 |
| lead-in bits | 16 | 16 | 16 | 16 | at most 32 |
| channel loss at 8 GHz, pads excluded | 14.23 dB | 14.23 dB | 14.23 dB | 14.23 dB | at least 14 dB |
| inner eye at the decision point after the DFE (mV) | 97.88 | 51.29 | 90.71 | 130.08 | at least 75 mV at slow |
| AMI model's inner eye on the same run (model, mV) | 98.35 | 65.44 | 98.76 | 146.18 | |
| AMI eye (model) against the transistor eye (%) | 0.48 | 27.58 | 8.87 | 12.37 | at most 20% |
| ADC 0 first 1:2 outputs against its encoder codes, mismatches | 0 | 0 | 0 | 0 | |
| capture setup at ADC 0's first 1:2 (ps) | 27.20 | 10.60 | 21.70 | 32.40 | at least 25 ps (design review L1) |
| capture hold at ADC 0's first 1:2 (ps) | 75.20 | 78.40 | 75.90 | 73.40 | |
| ADC 0's clock edge after the pulse peak at the ADC input, first counted word (UI) | 0.268 | 0.273 | 0.270 | 0.263 | |
| highest npn13G2 Vce at the operating point (V) | 1.306 | 1.277 | 1.293 | 1.420 | at most 1.6 V |
| lowest tail Vce at the operating point (V) | 0.583 | 0.550 | 0.425 | 0.641 | at least 0.4 V |
| CPU time of the lane bench (s) | 1,352 | 1,252 | 1,533 | 1,635 | at most 1,300 s (design review P4) |

In the clean-clone run on commit b2230b9 (extracted front end, the same figures as above) the lane's aperture sweep put the comparators' sampling 14.9, 17.8, 17.2 and 12.3 ps before ADC 0's clock edge at typical, slow, cold and fast (model note, "Comparator aperture"), and that run's ac sweeps put the centre tap's pulse peak 6.5, 10.0, 7.0 and 5.0 ps after the ADC input's (read on a 0.5 ps grid with the bench's own pulse routine, by a script that is not kept), so the counted samples start about 0.07, 0.17, 0.12 and 0.01 UI before the eye centre, not a quarter UI from it.

Every run decides its 240 counted bits without error, but the inner eye at slow misses the 75 mV row. The logic is the reduced form with the four-bin phase (`doc/logic.md`), with which the typical eye on the extracted front end fell from 112.74 mV with the earlier logic (clean-clone run on commit db505aa) to 97.88 mV (clean-clone run on commit 8c4cbe0). The extraction puts 75 and 79 fF of wiring on the CTLE collectors against the 15 fF a side that the schematic assumed, so the CTLE's output pole falls and at slow the main cursor at the ADC input drops to 120.8 mV with a first post-cursor of 43.9 mV. On the schematic front end the same bench read 96.8 mV at slow (clean-clone run on commit 118b0d6). The AMI model now gives each comparator its own ladder-tap filter and samples at the comparators' measured aperture, which brings the agreement within 20% at typical, cold and fast, but at slow the transistor eye is one decision level below the model's. The capture setup at slow and cold is under the 25 ps of design review L1, whose Gray capture is not built yet. The lane's CPU time is over its 1,300 s budget at typical, cold and fast in this run, which shared the machine with other work. Each of these stands on the pending list.

### Front end

![front-end layout](doc/figures/rx_frontend_layout.png)

The layout (`layout/rx_frontend.py`, drawn by `make gds`) is 258.8 by 288.5 um. The CTLE input units and the follower units are interleaved ABBA in rows, the termination legs are mirror images about the differential axis, and the input pair runs on Metal5 from the pins to the termination and the CTLE bases. Its own configuration (`signoff run signoff/rx_frontend.toml` on commit d8a1639) gave zero DRC errors, an LVS match (262 devices, 13 ports) and 1,073 fF of extracted wiring.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| worst differential return loss, 100 MHz to 8 GHz, 150 fF pads (dB) | 12.19 | 11.72 | 11.79 | 12.46 | at least 9 dB (stretch 12 dB) |
| input capacitance a side at 8 GHz, pad excluded, rl bench (fF) | 52.57 | 54.41 | 53.47 | 50.68 | at most 80 fF (the front end's own row) |

The return loss comes from the rl bench (`benches/rl.py`), with the four flash ADCs as the load. The front end's own input-capacitance bench (`benches/cin.py`, run by `signoff/rx_frontend.toml`) measures each side with the same load. The 12 dB stretch row is missed at slow and cold. The `.ibs` C_comp is written by `make ibis` from the rl measurement at typical on the extracted front end.

### ADC

The adc bench (`benches/adc.py`) measures one flash ADC's seven thresholds at the follower input from DC operating points of the front end, the ADC, its clock driver and its next stages, clocks the ADC to measure its dynamic offset, and runs a memory test of the comparators against their own taps (`doc/sizing/flash_adc.md`). The corner figures are on nominal devices, and the mismatch figure is the worst of 16 fixed-seed samples at typical.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| worst threshold error against k x 50 mV, nominal devices (mV) | 1.32 | 1.74 | 2.12 | 0.83 | at most 8 mV |
| highest npn13G2 Vce, operating point and threshold visits (V) | 1.481 | 1.380 | 1.476 | 1.537 | at most 1.6 V |
| memory-test decisions against their own taps or sign | 4 | 21 | 12 | 0 | none (design review L2) |
| comparator memory, largest resolved (mV) | -2.14 (2 of 7 not resolved) | 3.73 (1 of 7 not resolved) | none of 7 resolved | -1.73 (0 of 7 not resolved) | at most 1 mV (design review M3) |

In the 16 mismatch samples at typical the worst threshold errors were 4.73, 2.81, 6.94, 7.75, no value, 6.58, 7.49, 5.92, 1.75, 2.83, 7.74, 11.49, 3.90, 3.44, 2.48, 7.34 mV, 1 over 8 mV. Sample 5 gave no value, because its clocked run found no operating point with any of the bench's solvers (failure notes). The threshold mismatch row is not met by the present comparator and ladder reference, whose repair (design review M1) is not built, and stands on the pending list with its figures. So does the memory test.

### Logic and model

The logic bench (`benches/logic/run.py`, RTL on Icarus and Verilator, no corner) closes the RTL around the link model and compares every word with the C++ back end. It gave 0 failed checks and 0 unknown outputs after reset. The logic and its size are described in `doc/logic.md`. The logic counts 45,999 kit cells (Yosys with the typical library, flow bench, clean-clone run on commit 8c4cbe0) against its budget of 30,000, so the flow bench stops after the count and the flow's timing and routing rows are open.

The model bench (`benches/model.py`) measures the front end (extracted), one ADC's thresholds and the noise at the corner and runs the IBIS-AMI model (`doc/model.md`). Its figures are model figures. The BER estimate carries no code-error term for the encoder, which is on the pending list.

| figure | typical | slow | cold | fast | specification |
|---|---|---|---|---|---|
| convergence, worst of ±50 to ±200 ppm from two presets (us) | 4.42 | 13.70 | 4.68 | 3.25 | at most 80 us |
| -log10 of the estimated BER at ±200 ppm with 0.3 UIpp at 10 MHz | 30.00 | 8.06 | 30.00 | 30.00 | at least 12 |
| noise assumed, rms, with 0.5 ps rms of random jitter (mV) | 0.385 | 0.432 | 0.371 | 0.366 | stated |
| ch18 errors after convergence (stretch) | 7 | 404 | 6 | 0 | 0 |

The BER row is missed at slow, where the model's tap filters take the ladder's extra loss at 8 GHz on top of the front end's, in line with the transistor eye at slow. An exponent of 30 is the estimate's floor.

The block figures are in the datasheet (`doc/datasheet.md`). Every row not met yet stands in `signoff/pending` with its reason.

| figure | file | made by |
|---|---|---|
| channel loss, ch14 and ch18, reference and SPICE form | `doc/figures/channel_loss.png` | `make channel` |
| front-end layout | `doc/figures/rx_frontend_layout.png` | `python3 layout/rx_frontend.py GDS --png PNG` |
| eye at ADC 0's input | `doc/figures/lane_eye.png` | `benches/plots.py` on an earlier typical lane run (schematic) |
| link-model training of alpha[0..7] and S_AVE | `doc/figures/training.png` | `benches/plots.py` on an earlier typical lane run (schematic) |
| decision values after the DFE | `doc/figures/decisions.png` | `benches/plots.py` on an earlier typical lane run (schematic) |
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
| `make flow DESIGN=kr_top` | counts the logic's cells with Yosys and, within the 30,000-cell budget, runs the kit's OpenROAD flow on it (`flow/run.py`) |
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
