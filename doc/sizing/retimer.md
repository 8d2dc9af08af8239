# retimer

The retimer is a master-slave CML flip-flop built from the same series-gated latches as `divider_cml`, with emitter followers on the slave output. It takes the divider's 4 GHz output at the upper CML level as data and ADC 0's 8 GHz clock with the pair swapped, so it moves on the falling edge of ADC 0's clock, the edge opposite to the comparators' update. Its output sits at the lower CML level and drives the clock inputs of ADC 0's three first 1:2 stages. The retimed edge then follows ADC 0's falling clock edge by the flip-flop's own delay, and the divider's delay drops out as long as the divider edge lands inside the half period before it. In the lane it now takes the same edge from ADC 0's encoder clock branch, so that the comparators' spine keeps its own load. The deck below still clocks it from ADC 0's spine driver.

The clock input is AC-coupled and rebiased at 0.68 vcc, as in the divider, to keep the tails above 0.4 V at cold.

| port | direction | level |
|---|---|---|
| dp, dn | in | 4 GHz data, upper CML level |
| ckp, ckn | in | 8 GHz clock, lower CML level, AC-coupled inside. Takes ADC 0's clock swapped |
| qp, qn | out | retimed 4 GHz, lower CML level |
| vcc, vss | supply | 2.5 V, 0 V |
| vbn | bias | tail base bias from `bias` |

## Sizes

| device | size | reason |
|---|---|---|
| XCckp, XCckn | cap_cmim 10 x 10 um (150 fF) | about six times the clock pair input |
| XRbiasp, XRbiasn | rppd 1 x 7.5 um (2 kohm) | high-pass corner near 500 MHz |
| XRreftop, XRrefbot | rppd 3.2 k and 6.8 k | ref at 0.68 vcc, 0.25 mA |
| track, hold and clock pairs | two npn13G2 Nx=1 a side each | 1 mA a unit at full switch, separate instances |
| load resistors | rppd 3.9 x 2 um (150 ohm) | 0.3 V at 2 mA |
| latch tails | npn13G2 m=8 with unit degeneration | 2 mA a latch |
| XQfp, XQfn | two npn13G2 Nx=1 a side | followers, 1 mA a unit |
| XRdropp, XRdropn | rppd 3.9 x 2 um (150 ohm) | drops 0.3 V ahead of each sink so that its Vce stays under 1.6 V at fast |
| XQsinkp, XQsinkn | npn13G2 m=8 with unit degeneration | 2 mA a side into fifteen demux clock pairs and wire |

The block draws 8.25 mA (33 units).

## Testbench

`benches/unit/retimer.sp` builds the I clock tree as in the divider testbench: the bench clock (8 GHz +200 ppm, 50 ohm a side, 20 ps edges, 0.5 V single-ended at the pins, 150 fF pads, 100 ohm rppd termination) into the `units=24` input clock buffer, the ADC 0 and ADC 2 clock drivers with their latch clock loads, and the real `divider_cml`. The retimer takes the divider output and ADC 0's clock driver output swapped. It drives three `demux_cml` instances (`units=12`) with their data held at a static code, plus the lane's 50 fF of wire a side. The bias comes from the `bias` block.

The divider's delay is swept by adding wire capacitance on its output (1 fF to 600 fF a side). For each step the testbench prints the divider delay, the time by which the divider edge leads ADC 0's falling clock edge, the retimer delay from that falling edge, and the spacing and duty cycle of the retimed clock.

## Results

All figures are from the schematic, `benches/unit/retimer.sp`.

| figure | typical | cold | fast |
|---|---|---|---|
| ADC 0 falling clock edge to retimed edge (ps) | 13.3 | 15.5 | 8.4 |
| divider edge ahead of that falling edge, nominal wire (ps) | 61.7 | 61.2 | 62.1 |
| output swing, single-ended (V) | 0.333 | 0.329 | 0.352 |
| output common mode below vcc (V) | 1.036 | 1.067 | 1.044 |
| differential rise, 20 to 80% (ps) | 18.0 | 20.4 | 11.6 |
| differential fall, 20 to 80% (ps) | 18.0 | 20.5 | 11.7 |
| supply current (mA) | 8.39 | 7.67 | 9.24 |

Divider delay sweep at typical:

| wire on divider output (fF) | divider delay (ps) | divider edge ahead of sampling edge (ps) | retimer delay (ps) | edge spacing (ps) | duty (%) |
|---|---|---|---|---|---|
| 1 | 7.5 | 62.6 | 13.27 | 124.97 | 50.00 |
| 200 | 26.1 | 44.0 | 13.09 | 124.97 | 50.00 |
| 400 | 37.2 | 32.8 | 13.29 | 124.97 | 50.00 |
| 600 | 40.6 | 29.5 | 13.48 | 124.97 | 50.00 |

The same sweep at cold and fast:

| corner | wire (fF) | divider delay (ps) | divider edge ahead (ps) | retimer delay (ps) | edge spacing (ps) |
|---|---|---|---|---|---|
| cold | 1 | 9.2 | 62.2 | 15.53 | 124.97 |
| cold | 200 | 28.6 | 42.8 | 15.28 | 124.97 |
| cold | 400 | 38.9 | 32.5 | 15.66 | 124.97 |
| cold | 600 | 41.2 | 30.3 | 15.84 | 124.96 |
| fast | 1 | 5.6 | 62.9 | 8.43 | 124.97 |
| fast | 200 | 23.1 | 45.3 | 8.36 | 124.97 |
| fast | 400 | 35.2 | 33.3 | 8.40 | 124.97 |
| fast | 600 | 40.5 | 28.0 | 8.57 | 124.97 |

Across a divider delay of 5.6 to 41.2 ps the retimed edge moves by at most 0.6 ps at any one corner (0.4 ps at typical), and every retimed edge comes from the divider edge of the same clock cycle (the divider edge leads the retimed edge by 36 to 78 ps). The safe window is therefore at least a divider edge between 28 and 63 ps ahead of ADC 0's falling clock edge. Wire capacitance gains little beyond 400 fF (37 to 41 ps from 400 to 600 fF at typical), so larger steps were not tried. The flip-flop's own setup and hold limits were not measured.

## Headroom

Measured over the last 3 ns of the nominal run of `benches/unit/retimer.sp`, schematic.

| figure | cold | fast |
|---|---|---|
| master tail Vce min (V) | 0.618 | 0.822 |
| slave tail Vce min (V) | 0.618 | 0.822 |
| sink Vce min / max (V) | 0.735 / 1.055 | 0.984 / 1.321 |
| clock pair Vce min (V) | 0.571 | 0.620 |
| data pair Vce max (V) | 0.946 | 0.939 |
| follower Vce max (V) | 1.232 | 1.220 |
| clock pair base-collector forward max (V) | 0.302 | 0.229 |

## Not done

- No mismatch run, and the slow corner was not run.
- The hold and setup limits of the flip-flop were not measured, only the swept range.
- The chain to ADC 1, 2 and 3 (retimers fed from the previous phase) is not in this testbench.
