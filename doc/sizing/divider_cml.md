# divider_cml

The divider is a master-slave pair of series-gated HBT latches with the slave output fed back crossed into the master. It takes the 8 GHz I clock from the input clock buffer at the lower CML level and gives 4 GHz at the upper level (high level at vcc, 0.3 V single-ended), which the retimer takes as data. The master is transparent while the clock is low and the slave while it is high, so the output moves one clock-to-output delay after each rising clock edge.

The clock is AC-coupled through 150 fF a side and rebiased at 0.68 vcc through 2 kohm, just above the data pair emitters. A lower-level clock taken straight to the clock pair leaves each tail with about 0.3 V at cold (the numbers are in the clock_buffer sizing note). At the rebias level the clock pair runs with its collector-base junction forward by at most 0.26 V (cold).

| port | direction | level |
|---|---|---|
| ckp, ckn | in | 8 GHz, lower CML level, AC-coupled inside |
| qp, qn | out | 4 GHz, upper CML level, 0.3 V single-ended |
| vcc, vss | supply | 2.5 V, 0 V |
| vbn | bias | tail base bias from `bias` |

## Sizes

| device | size | reason |
|---|---|---|
| XCckp, XCckn | cap_cmim 10 x 10 um (150 fF) | about six times the clock pair input |
| XRbiasp, XRbiasn | rppd 1 x 7.5 um (2 kohm) | high-pass corner near 500 MHz |
| XRreftop, XRrefbot | rppd 3.2 k and 6.8 k | ref at 0.68 vcc, 0.25 mA |
| XCref | cap_cmim 150 fF | keeps clock common-mode pickup off ref |
| track, hold and clock pairs | two npn13G2 Nx=1 a side each | 1 mA a unit at full switch, separate instances |
| load resistors | rppd 3.9 x 2 um (150 ohm) | 0.3 V at 2 mA |
| tails | npn13G2 m=8 with unit degeneration | 2 mA a latch |

The block draws 4.25 mA (17 units): two 8-unit latches and the 0.25 mA rebias divider.

## Testbench

`benches/unit/divider_cml.sp` drives the I clock from the bench (8 GHz +200 ppm, 50 ohm a side, 20 ps edges, 0.5 V single-ended at the pins, 150 fF pads, 100 ohm rppd termination) into the `units=24` input clock buffer, which also drives the ADC 0 and ADC 2 clock drivers with their latch clock loads. The divider drives the real `retimer` through the lane's 27.75 fF of wire, and the retimer is loaded with an RC stand-in of six latch clock pairs (82 fF behind 23 ohm a side plus the lane's 50 fF of wire). The bias comes from the `bias` block. The delay runs from the rising crossing of the divider's own clock input to the next output crossing.

## Results

All figures are from the schematic, `benches/unit/divider_cml.sp`.

| figure | typical | cold | fast |
|---|---|---|---|
| clock to output delay (ps) | 8.4 | 10.2 | 6.4 |
| output half period (ps) | 125.0 | 125.0 | 125.0 |
| output swing, single-ended (V) | 0.325 | 0.323 | 0.333 |
| output common mode below vcc (V) | 0.144 | 0.142 | 0.148 |
| clock swing at the clock pair, single-ended (V) | 0.290 | 0.291 | 0.298 |
| supply current (mA) | 4.26 | 3.88 | 4.75 |

The delay is well under the 20 to 32 ps of the design review (finding R5), partly because it is taken from the divider's own clock input. The retimer does not depend on it (see the retimer sizing note).

## Headroom

Measured over the last 3 ns of `benches/unit/divider_cml.sp`, schematic.

| figure | cold | fast |
|---|---|---|
| master tail Vce min (V) | 0.619 | 0.821 |
| slave tail Vce min (V) | 0.619 | 0.821 |
| clock pair Vce min / max (V) | 0.631 / 0.881 | 0.688 / 0.965 |
| data pair Vce max (V) | 0.937 | 0.931 |
| hold pair Vce max (V) | 0.921 | 0.904 |
| clock pair base-collector forward max (V) | 0.256 | 0.193 |

## Not done

- No mismatch run, and the slow corner was not run.
- Start-up from an arbitrary state was not checked beyond the operating point the simulator finds.
