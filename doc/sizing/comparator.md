# Comparator sizing

The comparator is a cascoded HBT preamp followed by a series-gated master-slave HBT latch. It takes its sample at the rising edge of ckp - ckn. The master tracks the preamp while the clock is low and regenerates while it is high, and the slave passes the master while the clock is high and holds while it is low. The clock pair of each latch sits under its data pairs at the lower CML level, and the slave collectors drive qp/qn directly at the upper CML level (high level at vcc, 0.3 V swing).

All figures below come from the schematic, run with the comparator testbench (the comparator deck in the unit benches) at the corner named. The bench feeds each input through an 18 ohm tap resistance, clocks at 8 GHz through 50 ohm with 20 ps edges at vcc - 1.0 V ± 0.15 V, biases the tails from the bias block, and loads each output with 10 fF of encoder input and 10 fF of wire (100 um).

## Sizes

| device | size | reason |
|---|---|---|
| preamp input pair | 8 + 8 npn13G2 Nx=1, separate instances | dVbe sigma of the pair near 1.8 mV (kit mismatch is per instance) |
| preamp tail | rppd w=4u l=5.1u, 350 ohm | common mode is fixed by the follower, and an HBT source would keep only about 0.3 V at cold. 2.0 mA at typical |
| preamp cascode | npn13G2 Nx=2 a side, base on vcc | holds the input pair near 1.0 V Vce at every corner and removes the Miller load of the latch |
| preamp loads | rppd w=4u l=2.1u, 155 ohm | gain near 5 at 1 mA a side, preamp output at vcc - 0.155 V |
| master and slave track pairs | 2 units a side | drive of the cross-coupled pair |
| master and slave cross-coupled pairs | 2 units a side | regeneration time constant of a few ps at 0.5 mA a side |
| latch loads | rppd w=2u l=2u, 300 ohm | 0.3 V swing at 1 mA |
| clock pairs | npn13G2 Nx=2 a side | 1 mA steered, about 14 fF of clock load a side |
| latch tails | 4 tail units each, 1 mA | the interface's tail unit on vbn |

The supply current is 4.02 mA at typical: 2.0 mA in the preamp and 1.0 mA in each latch. The preamp current follows its input common mode, because its tail is a resistor. It falls to 3.28 mA (whole comparator) at cold and rises to 4.78 mA at fast.

## Results at typical

| figure | value | note |
|---|---|---|
| preamp gain | 4.90 | differential, at 100 MHz, clock held in track |
| preamp bandwidth | 25.7 GHz | -3 dB |
| input capacitance | 66 fF a pin | at 8 GHz with the two pins driven in antiphase. 33 fF between the pins |
| offset, nominal devices | 0.00 mV | the circuit is symmetric; mismatch is left to the adc bench |
| clock to output delay | 12.6 ps mean, 13.0 ps max | clock crossing to output crossing, 12.5 mV and larger steps |
| quarter LSB decisions | 12 of 12 correct | ±12.5 mV after steps of up to 212.5 mV in the other direction |
| output swing | 0.35 V peak to peak a side | upper CML level |
| kickback | 0.064 mV pp on one pin, 0.015 mV pp differential | 18 ohm tap, input held at 5 mV, clock running |

Small overdrives were tested after a -200 mV sample, which is the worst case for the preamp's recovery. At typical a 5 mV overdrive gives 15.2 ps of delay and 3 mV gives 20.4 ps. At 2 mV and below the comparator repeats the previous decision, so we see a dynamic offset of 2 to 3 mV that follows a full-scale step in the other direction. It is 4 mV at cold and slow, and under 2 mV at fast. The next section gives its causes.

## Memory of the previous sample

The comparator memory testbench (the comparator_memory deck in the unit benches) holds the input at -200 mV for two samples and then takes a small positive sample, then +200 mV for two and a small negative one. Small samples are ±1 mV three times, ±0.5 mV twice and ±2 mV once. The input averages to zero and the operating point sits at zero input, so the self-heating of the pairs stays balanced. Bench parts are as in the comparator testbench.

| figure | typical | slow | cold | fast |
|---|---|---|---|---|
| small samples decided with the previous sign, of 12 | 10 | 12 | 12 | 4 |

We found three causes, at typical, on the schematic:

- The master's track time constant is about 20 ps (300 ohm with about 70 fF) against about 45 ps of track window. For +1 mV after -200 mV the preamp output reaches 3.6 mV at the clock crossing, near its settled 4.9 mV, while the master is still at -10.7 mV.
- When the slave opens at the rising edge, its outputs leave the previous decision, and the slave track pair's Cbc carries that swing back onto the master as it starts to regenerate. With 150 ohm master loads the master reached +4.5 mV at the crossing for the same sample, and the slave's kick still turned the decision to the previous sign.
- Self-heating. The kit's thermal time constant of a unit is near 5 ns (rth about 11 kK/W, cth about 0.43 pJ/K), so the input pair and the master track pair shift the threshold with the input's average over tens of samples, not with the last sample alone. In a sequence whose history leans negative, turning self-heating off in the input pair raised the preamp output for +1 mV after -200 mV from 1.1 to 3.9 mV at the clock crossing.

A master at 1.5 mA into 100 ohm, with neutralising junctions on its track pair and one neutralised slave track unit a side, decided all 12 small samples right at every corner in this testbench, but it failed in the lane and is not in the product (failure notes).

The adc bench's memory test (±1 mV about each measured threshold after two samples at ∓200 mV, the flash ADC note) cannot be passed by a comparator change alone. In its typical run, read back from its own drive, the tap difference at every comparator's inputs had the previous sample's sign at the comparators' clock crossing in all 14 small samples, by 3.1 to 16.6 mV. The follower input, which the bench reads 10 ps ahead of the edge, is still moving by 1.7 mV/ps (th_4) to 3 mV/ps (th_7) there after the front end's peaking, and the ladder's end taps lag the follower after a 350 mV swing (th_7's taps were about 13 mV behind the follower output). With every comparator replaced by linear input capacitors (28 fF between the pins and 10 fF from each pin to ground) on the same drive, the taps kept the previous sign in all 14 as well.

## Other corners

| figure | slow | cold | fast |
|---|---|---|---|
| preamp gain | 3.61 | 4.25 | 6.14 |
| preamp bandwidth (GHz) | 22.1 | 21.7 | 29.7 |
| input capacitance a pin (fF) | 70 | 71 | 61 |
| delay at 12.5 mV and above (ps) | 16.4 | 14.0 | 10.7 |
| quarter LSB decision errors | 0 | 0 | 0 |
| smallest overdrive resolved after -200 mV | 5 mV | 5 mV | 2 mV |

## Headroom

Transient extremes over the whole clocked run, which includes ±200 mV inputs.

| quantity | cold | fast | rule |
|---|---|---|---|
| preamp tail resistor voltage, min | 0.550 V | 0.800 V | at least 0.4 V |
| master tail unit Vce, min | 0.406 V | 0.663 V | at least 0.4 V |
| slave tail unit Vce, min | 0.406 V | 0.663 V | at least 0.4 V |
| preamp input pair Vce, max | 1.099 V | 1.107 V | at most 1.6 V |
| cascode Vce, max | 0.824 V | 0.813 V | at most 1.6 V |
| clock pair Vce, max | 1.135 V | 1.140 V | at most 1.6 V |
| master track pair Vce, max | 1.033 V | 1.066 V | at most 1.6 V |
| slave hold pair Vce, max | 0.900 V | 0.878 V | at most 1.6 V |

The latch tails clear the rule at cold by only 6 mV. Their margin depends on the clock's high level, which the bench sets at vcc - 0.85 V, so a clock buffer whose high level sits lower at cold will take the tails under 0.4 V.

## Not done

- The input capacitance is above the architecture's 50 fF if that figure is taken per pin. Eight units a side already carry about 5 fF each of base capacitance, so the per-pin figure cannot reach 50 fF with this pair.
- The preamp gain is under 4 at slow (3.61), because its resistor tail loses current with the common mode at high temperature.
- Offset under mismatch is not run here. It is measured in the adc bench over fixed seeds.
- No noise analysis has been run.
- The memory of the previous sample is not repaired in the product's comparator, and the adc bench's memory test fails on its ladder taps as well.
