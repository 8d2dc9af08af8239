# Comparator sizing

The comparator is a cascoded HBT preamp followed by a series-gated master-slave HBT latch. It takes its sample at the rising edge of ckp - ckn. The master tracks the preamp while the clock is low and regenerates while it is high, and the slave passes the master while the clock is high and holds while it is low. The clock pair of each latch sits under its data pairs, and the slave collectors drive qp/qn directly at the upper CML level (high level at vcc, 0.3 V swing).

The preamp outputs are ports, because the flash ADC ties neighbouring preamp outputs together through resistors to average their offsets (see the flash ADC note).

| port | direction | use |
|---|---|---|
| inp, inn | in | ladder taps, through the flash ADC's equalisers |
| ckp, ckn | in | the flash ADC's re-biased clock spine, near 0.6 vcc |
| qp, qn | out | thermometer bit, upper CML level |
| vcc, vss, vbn | supply, bias | 2.5 V, 0 V, tail base bias |
| pap, pan | in/out | preamp outputs, for the averaging network |

All figures below come from the schematic, run with the comparator testbench (the comparator deck in the unit benches) at the corner named. The bench feeds each input through an 18 ohm tap resistance, clocks at 8 GHz through 50 ohm with 20 ps edges at vcc - 1.0 V ± 0.15 V, biases the tails from the bias block, loads each output with 10 fF of encoder input and 10 fF of wire (100 um), and each preamp output with the flash ADC's 12 fF route.

## Sizes

| device | size | reason |
|---|---|---|
| preamp input pair | 8 + 8 npn13G2 Nx=1, separate instances | dVbe sigma of the pair near 1.8 mV (kit mismatch is per instance) |
| preamp tail | rppd w=4u l=5.1u, 350 ohm | common mode is fixed by the follower, and an HBT source would keep only about 0.3 V at cold. 2.0 mA at typical |
| preamp cascode | npn13G2 Nx=2 a side, base on vcc | holds the input pair near 1.0 V Vce at every corner and removes the Miller load of the latch |
| preamp loads | rppd w=4u l=2.1u, 155 ohm | gain near 5 at 1 mA a side, preamp output at vcc - 0.155 V |
| master track pair | 2 units a side | drive of the cross-coupled pair |
| master cross-coupled pair | 2 units a side | one unit at 2 mA sits past peak fT and regenerates about 13 ps per e-fold |
| master loads | rppd w=4u l=2u, 150 ohm | 0.3 V swing at 2 mA, track time constant about 10 ps |
| master neutralisation | 2 units a side, base and emitter on pap (pan), collector on mp (mn) | cancel the track pair's Cbc, which held the preamp output near the previous decision |
| master clock pair | npn13G2 Nx=2 a side | 2 mA steered |
| master tail | 8 tail units, 2 mA | |
| slave track pair | 1 unit a side | halves the kick onto the master when the slave turns on |
| slave cross-coupled pair | 2 units a side | |
| slave loads | rppd w=2u l=2u, 300 ohm | 0.3 V swing at 1 mA |
| slave clock pair | npn13G2 Nx=2 a side | 1 mA steered |
| slave tail | 4 tail units, 1 mA | the interface's tail unit on vbn |

The supply current is 5 mA at typical: 2.0 mA in the preamp, 2.0 mA in the master and 1.0 mA in the slave. The preamp current follows its input common mode, because its tail is a resistor.

## Results at typical

| figure | value | note |
|---|---|---|
| preamp gain | 4.89 | differential, at 100 MHz, clock held in track |
| preamp bandwidth | 29.3 GHz | -3 dB |
| input capacitance | 66 fF a pin | at 8 GHz with the two pins driven in antiphase |
| offset, nominal devices | 0.00 mV | the circuit is symmetric; mismatch is left to the adc bench |
| clock to output delay | 11.8 ps mean, 12.0 ps max | clock crossing to output crossing, 12.5 mV and larger steps |
| quarter LSB decisions | 12 of 12 correct | ±12.5 mV after steps of up to 212.5 mV in the other direction |
| output swing | 0.35 V peak to peak a side | upper CML level |
| kickback | 0.064 mV pp on one pin, 0.006 mV pp differential | 18 ohm tap, input held at 5 mV, clock running |
| supply current | 5.01 mA | |

## Small overdrive after a full-scale sample

Small overdrives are tested after a -200 mV sample, the worst case for the master's recovery. The master's state at the end of its track window has to overcome the full-scale decision it held before, so a slow master shows up as an offset towards the previous decision.

We traced the earlier 2 to 4 mV of dynamic offset with the master and preamp waveforms in the comparator deck at cold. Two causes added up. The master's 300 ohm loads with about 70 fF gave a 20 ps time constant in a window of about 45 ps, and the track pair's Cbc carried the master's 0.3 V recovery back onto the preamp output, which then approached its final value with a time constant near 30 ps. The thermal response of the kit's self-heating model is too slow to matter within one sample (about 5 ns for a unit device).

The master now runs 2 mA into 150 ohm, a pair of tied-base junctions from the opposite collector cancels the track pair's Cbc, and the slave's track pair has one unit a side. The figures below are from the comparator deck, schematic. A delay of "wrong" means that the sample came out with the previous decision's sign.

| overdrive after -200 mV | typical, before | typical | cold, before | cold |
|---|---|---|---|---|
| 5 mV | 15.2 ps | 13.1 ps | 19.7 ps | 15.1 ps |
| 3 mV | 20.4 ps | 15.0 ps | wrong | 17.7 ps |
| 2 mV | wrong | 18.4 ps | wrong | 22.1 ps |
| 1.5 mV | wrong | wrong | wrong | wrong |
| 1.2 mV | wrong | wrong | wrong | wrong |

So a sample 2 mV past the threshold after a full-scale sample of the other sign is decided right at typical and cold, and one 1.5 mV past it is not. The ±1 mV case that the design review asks for is not met yet. The same kick appears with small steps as hysteresis. In the adc bench's staircases each comparator needs up to 2.5 mV more to leave the decision it holds, and the slave's turn-on is the cause: a master imbalance of +1.6 mV at the sampling edge still ended in a low decision after a low one.

We tried two other changes and dropped them. One unit a side in the master's cross-coupled pair runs it past its peak fT at 2 mA and slows the regeneration. Master loads of 100 ohm (0.2 V of swing) let the slave's turn-on kick the master back towards the slave's previous state.

## Other corners

| figure | cold |
|---|---|
| preamp gain | 4.24 |
| preamp bandwidth (GHz) | 25.2 |
| input capacitance a pin (fF) | 71 |
| delay at 12.5 mV and above (ps) | 13.0 mean, 13.4 max |
| quarter LSB decision errors | 0 |
| supply current | 4.19 mA |

The comparator deck was not run at slow and fast after these changes.

## Headroom

Transient extremes over the whole clocked run of the comparator deck, which includes ±200 mV inputs. The deck's clock sits at vcc - 1.0 V ± 0.15 V. In the flash ADC the clock comes from the re-biased spine near 0.6 vcc instead, and the latch tails there are given in the flash ADC note.

| quantity | cold | typical | rule |
|---|---|---|---|
| preamp tail resistor voltage, min | 0.550 V | 0.700 V | at least 0.4 V |
| master tail unit Vce, min | 0.377 V | 0.530 V | at least 0.4 V |
| slave tail unit Vce, min | 0.403 V | 0.557 V | at least 0.4 V |
| preamp input pair Vce, max | 1.099 V | 1.104 V | at most 1.6 V |
| cascode Vce, max | 0.829 V | 0.796 V | at most 1.6 V |
| clock pair Vce, max | 1.152 V | 1.160 V | at most 1.6 V |
| master track pair Vce, max | 1.027 V | 1.023 V | at most 1.6 V |
| slave hold pair Vce, max | 0.900 V | 0.866 V | at most 1.6 V |

The master tail falls 29 mV further than before at the deck's clock level, because its clock pair now carries 2 mA. This is one more reason the spine is re-biased in the flash ADC.

## Not done

- A sample 1.5 mV past the threshold after a full-scale sample of the other sign is decided wrong at typical and cold.
- The input capacitance stays at 66 fF a pin at typical (71 fF at cold), above the architecture's 50 fF. Eight units a side already carry about 5 fF each of base capacitance, so the per-pin figure cannot reach 50 fF with this pair.
- The comparator draws 5 mA against the architecture's 4 mA, because the master runs at 2 mA.
- The comparator deck was not run at slow and fast after the master was changed.
- Offset under mismatch is not run here. It is measured in the adc bench over fixed seeds.
- No noise analysis has been run.
