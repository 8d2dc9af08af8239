# Channel

The test channel is a board stripline in a mid-loss FR4-class laminate, one 50 ohm line per side with no coupling between them. We model it in two forms. The reference is the exact telegrapher solution of the line's RLGC values, built with scikit-rf. The SPICE form, which the benches include, is a lossless T line carrying the delay followed by a short cascade of constant-resistance bridged-T sections that carry the loss. Both are made by `kresta/channel.py`.

For two uncoupled identical lines the differential insertion loss equals the single-ended loss of one line, so every loss figure below is for one 50 ohm line in a 50 ohm system. Pads are not part of the channel.

## Line

Skin loss follows R = R_dc + R_s sqrt(f / 1 GHz), with an internal reactance equal to the skin resistance so that the series impedance stays causal. The dielectric is a Djordjevic-Sarkar permittivity with corners at 1 kHz and 1 THz, set to the stated permittivity and loss tangent at 8 GHz. G therefore rises in proportion to f, and the small fall of permittivity with frequency keeps the phase consistent with the loss.

| parameter | value |
|---|---|
| conductor | 0.10 mm x 17.5 um copper |
| R_dc | 9.85 ohm/m |
| skin coefficient R_s | 60 ohm/m at 1 GHz (180 ohm/m at 8 GHz) |
| L | 333.6 nH/m |
| C | 133.4 pF/m at 8 GHz |
| permittivity | 4.00 at 8 GHz (4.41 at 1 MHz, 3.94 at 30 GHz) |
| loss tangent | 0.018 at 8 GHz |
| G | 0.121 S/m at 8 GHz |

| channel | length | delay at 8 GHz | loss at 8 GHz |
|---|---|---|---|
| ch14 | 338.0 mm | 2.266 ns | 14.15 dB |
| ch18 | 433.5 mm | 2.907 ns | 18.15 dB |

The lengths are solved for 14.15 and 18.15 dB, so that the SPICE form lands inside 14.0 to 14.3 dB for ch14. The reference line's own return loss is at least 25.5 dB from 100 MHz to 20 GHz.

## SPICE form

Each side of the subcircuit (`.subckt ch14 inp inn outp outn ref`) contains:

- a T line, 50 ohm, with the fitted delay and `rel=10`;
- a series resistor equal to the line's DC resistance;
- three shelf sections, each with R parallel L in the bridge arm and R plus C in the shunt arm;
- seven LC lowpass sections.

Every section is a constant-resistance bridged-T whose shunt arm is the dual of its bridge arm about 50 ohm. The cascade is passive and reciprocal by construction. The DC resistance is kept as a plain series resistor so that the SPICE form, like the line, has no path to ground at DC and does not pull the receiver's common mode. It sets the SPICE form's return loss to 29.8 dB (ch14) and 27.8 dB (ch18) at every frequency, where the reference line has the 25 dB figure above.

The poles and zeros are fitted by least squares to the complex logarithm of the reference S21 with the delay taken out, from 10 MHz to 40 GHz, with the phase weighted by the square root of the magnitude. A section whose zero lands more than 100 times above its pole is written as a plain lowpass. The fit puts several lowpass poles on nearly the same frequency, which is a valid realisation of the steep loss above 10 GHz.

We avoided LTRA, which stalls in transient, and TXL and CPL, whose ac results are not valid. An RLGC ladder would need several hundred sections a line to keep its phase right to 30 GHz over a 2.3 ns delay.

| figure | ch14 | ch18 |
|---|---|---|
| T line delay | 2.209 ns | 2.838 ns |
| series resistor | 3.33 ohm | 4.27 ohm |
| elements (two sides) | 96 | 96 |
| loss at 8 GHz, ngspice ac | 14.23 dB | 18.02 dB |
| largest loss error to 20 GHz, ngspice ac | 0.11 dB | 0.27 dB |
| largest loss error to 30 GHz, ngspice ac | 0.15 dB | 0.56 dB |
| CPU time of a 20 ns transient at 0.5 ps step | 0.8 to 1.2 s | 0.9 to 1.7 s |

The CPU time is the analysis time that ngspice reports for the channel alone with its pulse source and loads, on one thread, over repeated runs on a shared machine.

![Differential insertion loss of ch14 and ch18, reference lines and ngspice ac of the SPICE form](figures/channel_loss.png)

## Pulse response

The pulse check drives one 62.5 ps UI with 20 ps linear edges, as a 1 V differential EMF behind 50 ohm a side, into 50 ohm a side. The reference is the inverse FFT of the reference S21 times the pulse spectrum. The SPICE form is run by ngspice transient at a 0.25 ps step. Cursors are taken at the reference's peak and at whole UIs after it, on both waveforms.

| cursor | ch14 reference | ch14 ngspice | error | ch18 reference | ch18 ngspice | error |
|---|---|---|---|---|---|---|
| main | 208.9 mV | 208.7 mV | -0.08% | 163.8 mV | 163.6 mV | -0.15% |
| post 1 | 93.8 mV | 95.2 mV | +0.68% | 91.7 mV | 92.2 mV | +0.34% |
| post 2 | 40.6 mV | 40.0 mV | -0.27% | 45.6 mV | 46.8 mV | +0.77% |
| post 3 | 22.3 mV | 21.3 mV | -0.47% | 26.5 mV | 26.3 mV | -0.10% |

Errors are given as a fraction of the main cursor, and the test holds them to 2%. The ch14 main cursor is 42% of the 0.5 V that the driver puts into a matched load.

## Runs

| output | command |
|---|---|
| `benches/ch14.sp`, `benches/ch18.sp` | `python3 -m kresta.channel --write benches/ch14.sp --write benches/ch18.sp` |
| `doc/figures/channel_loss.png` | `python3 -m kresta.channel --plot doc/figures/channel_loss.png` |
| loss, cursor and measurement checks | `python3 -m pytest tests/test_channel.py` |

The fit takes about 30 s a channel and is not run by the tests. The tests check the committed decks by ngspice ac and transient against the reference, and check that each deck names the command that wrote it.
