# kresta

kresta is the receive half of a 16 GBd NRZ port on IHP SG13G2. It is an ADC-based receiver: the input is terminated, equalised by one HBT CTLE stage and buffered into four interleaved 3-bit flash ADCs, which sample blind at two samples per UI on quadrature 8 GHz clocks (32 GS/s) with no phase adjustment. A back end recovers the clock by linear interpolation and decides the bits with a speculative one-tap DFE, whose eight phase-binned coefficients adapt by the desired-waveform technique (Abiri et al., "A 5Gb/s Adaptive DFE for 2x Blind ADC-Based CDR in 65nm CMOS", ISSCC, adaptation engine and desired waveform generator).

```
 bench driver -> pad -> ch14 trace -> pad -> rx_frontend -+-> flash_adc 0 (I)  -> encoder -> demux_cml 1:2 (ADC 0)
 800 mVppd, 50 ohm/side, PRBS7           rppd term, CTLE, +-> flash_adc 1 (Q)  -> encoder -> replica demux inputs
                                         4 follower pairs +-> flash_adc 2 (Ib) -> encoder -> replica demux inputs
                                                          +-> flash_adc 3 (Qb) -> encoder -> replica demux inputs
 bench I/Q 8 GHz +200 ppm -> clock_buffer (I, Q) -> clock_buffer per ADC -> comparators
                             divider_cml (4 GHz) -> retimer (ADC 0 clock, falling edge) -> ADC 0 demux clock
 encoder codes at each ADC's clock instants -> words of 256 samples -> back end (phase, DFE, adaptation) -> PRBS7 check
```

## Results

RESULTS_TABLE

## Sign-off

The project is signed off by the `signoff` command, which must be installed on the machine (it comes with the chip machine image). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`, which holds every row of the specification not met yet and every cell, bench and fault not built yet, each with its reason. CI (`.ci/run`) builds the back end, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Use

On a fresh chip machine, from the repository root:

| command | what it does |
|---|---|
| `make test` | builds the back end library and runs the unit tests |
| `make lane CORNER=typical` | runs the transistor lane at one corner through `signoff sim` |
| `make lane-behavioural` | runs the same lane with behavioural stand-ins in `benches/behavioural` |
| `make channel` | writes `benches/ch14.sp` and `benches/ch18.sp` from the channel model |
| `make signoff` | runs the whole sign-off, as CI does |

Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest is needed (`requirements.txt`), with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.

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
