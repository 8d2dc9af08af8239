# CML 1:2 demultiplexer

demux_cml splits one CML bit stream into two at half the rate, with both outputs changing together just after the rising edge of its clock. It is built from five series-gated HBT latches. The data pairs take the upper CML level (high at vcc, 0.3 V swing). The clock is AC-coupled at the block's pins and re-biased at 0.6 vcc, so the clock pairs sit near 0.6 vcc whatever level the clock driver has.

| port | level | notes |
|---|---|---|
| dp, dn | upper CML | data in at twice the clock rate |
| ckp, ckn | any level, AC-coupled | rising edge of ckp - ckn updates both outputs |
| q0p, q0n | upper CML | bit sampled at the rising edge |
| q1p, q1n | upper CML | bit sampled at the falling edge before it, one UI earlier |
| vcc, vss, vbn | | 2.5 V, ground, tail bias |
| units | parameter | total tail current in 0.25 mA units (default 12) |

At each rising edge the pair (q1, q0) holds two consecutive bits, q1 the earlier. Instances use units=12 at 8 Gb/s (3 mA), units=6 at 4 Gb/s (1.5 mA) and units=3.6 at 2 Gb/s (0.9 mA).

## Topology

- The even path is a master-slave flip-flop. Latch a1 is transparent while the clock is low and a2 while it is high, so q0 takes the bit present at the rising edge.
- The odd path is three latches. b1 is transparent while the clock is high and captures at the falling edge. b2 (clock low) and b3 (clock high) carry that bit to the rising edge, so q1 changes with q0.
- Each latch has a data pair and a cross-coupled hold pair on the upper level, both steered by a clock pair on the re-biased clock (clkp, clkn). The outputs drive the next latch's upper pair directly, so there are no followers.

## Sizes

The five latches share the tail current equally, so each carries units/5 units (2.4 units, 0.6 mA, at units=12). A fraction of a unit cannot be built from whole tail units. Each latch tail is therefore ceil(units/5) npn13G2 devices in parallel, run slightly below unit density, with one rppd emitter resistor widened so that the current stays at units/5 x 0.25 mA. The width includes the Vbe step of the lower density (about 26 mV per e-fold of density against the 114 mV drop of a unit). The loads are rppd l=4.37u with the width scaled by the same share, 1.2 kohm at one unit, so the swing stays 0.3 V at any units and follows the bias over resistor corners.

| device | size | reason |
|---|---|---|
| data and hold pairs | npn13G2 Nx=1 | 0.6 mA at most, and the smallest device keeps the data input load low |
| clock coupling | cap_cmim 14u x 14u, 300 fF a side | about three times the inner clock net, so the clock pairs see 75% of the driver's swing (0.448 V of 0.593 V differential in the lane at cold) |
| re-bias resistors | rppd w=1u l=7.5u, 2 kohm a side | corner near 200 MHz, base current drop about 5 mV at cold |
| re-bias divider | rppd 4 k over 6 k (l=15u and 22.9u), 0.24 mA | ref at 0.6 vcc (1.419 V at cold) |
| divider decoupling | cap_cmim 10u x 10u, 150 fF to vss | keeps the clock common mode off ref |
| clock pairs | npn13G2 Nx=3 | lower Vbe, 26 mV more tail headroom through each clock crossing |
| latch tail | ceil(units/5) x npn13G2 Nx=1 (three at units=12) | whole devices, below unit density |
| tail resistor | rppd l=1.5u, w from units (2.28u at units=12) | sets units/5 x 0.25 mA from vbn |
| loads | rppd l=4.37u, w = units/5 um (2.4u at units=12, 500 ohm) | 0.3 V swing |
| wire loads | Cw 2 fF on data and internal nets, 8 fF on each inner clock net | 20 um, and the coupling's bottom plate with 40 um to five clock pairs |

## Testbench

The demux_cml bench feeds a 40-bit PRBS7 segment at 8 Gb/s from a CML stage that stands in for the encoder output (0.5 mA, 600 ohm loads), driven through 50 ohm with 20 ps edges, with 10 fF of route. The 4 GHz clock comes through 50 ohm with 20 ps edges into emitter followers (npn13G2 Nx=2 with 1.5 kohm pulldowns), which set the lower level as a clock driver will. Each output drives a next-level demux_cml input (units=6, clock held) and 5 fF of route. The bias is a bench stand-in that follows the resistor corner, not the bias block.

The clock delay is swept over one UI in 25 steps of 5 ps. At each step every output bit after the first cycle is compared with the bit sent (36 bits a step, 900 in all), and the phase is measured at the demux pins as the clock crossing less the bit centre. The passing window is the longest run of phases with no error. The setup and hold times below are the edges of that window measured from the data crossings, so they carry the 5 ps step as their resolution.

## Results

All figures come from the schematic, benches/unit/demux_cml.sp, with the device at units=12. The typical, cold and fast columns were run before the clock coupling. Only cold was run again with it (`benches/unit/run benches/unit/demux_cml.sp cold`), in the last column. The bench still measures the phase at the block's pins.

| figure | typical | cold | fast | cold, coupled clock |
|---|---|---|---|---|
| supply current, units=12 (mA) | 2.94 | 2.70 | 3.21 | 2.93 |
| supply current, units=6 loads (mA each) | 1.50 | 1.38 | 1.62 | 1.60 |
| output swing, single-ended (V) | 0.327 | 0.328 | 0.322 | 0.357 |
| bits compared, errors inside the window | 900, 0 | 900, 0 | 900, 0 | 900, 0 |
| passing window (ps of 125) | 115 | 115 | 125 (no step fails) | 110 |
| setup margin from bit centre (ps) | 53.5 | 53.4 | 62.5 | 49.4 |
| hold margin from bit centre (ps) | 61.5 | 61.6 | 62.5 | 60.6 |
| setup time, upper bound (ps) | 9.0 | 9.1 | under 5 | 13.1 |
| hold time, upper bound (ps) | 1.0 | 0.9 | under 5 | 1.9 |

With the coupled clock at cold two steps fail (16 and 3 errors of 36), and the window is one step narrower. The supply current includes the 0.24 mA divider. The next-level loads of the bench are demux_cml as well, so their held clocks no longer reach their clock pairs, which sit balanced and draw more current. Before the coupling, at typical and cold only the step nearest the data crossing failed, 2 to 4 ps after it (10 to 18 errors of 36). At fast no step fails, so the failing region is narrower than the 5 ps step. The currents follow the bias stand-in, which tracks rppd, so they move with the resistor corner while the swing stays near 0.33 V.

## Headroom

Measured over one transient at the centre phase, schematic.

| corner | highest Vce (device) | lowest tail Vce | tail Vce with the clock settled | lowest Vce of a switching device |
|---|---|---|---|---|
| cold (2.375 V, 0 C, wcs) | 1.31 V (XQcb2a) | 0.431 V | 0.548 V | 0.26 V |
| fast (2.625 V, 0 C, bcs) | 1.32 V (XQcb2a) | 0.68 V | 0.82 V | 0.26 V |
| typical | 1.28 V (XQcb1b) | 0.60 V | 0.73 V | 0.25 V |
| cold, coupled clock | 1.12 V (XQcb3a) | 0.464 V | not read | 0.40 V |

The tails are lowest at each clock crossing. While both sides of the clock pair conduct, its common emitter falls by half the clock swing less VT ln 2, about 0.13 V. With Nx=1 clock pairs this took the tails to 0.378 V at cold, under the 0.4 V rule. The clock pairs are Nx=3, which lowers their Vbe by about 26 mV and adds about 4 fF of junction capacitance a device, about 21 fF on each clock net of one demux_cml. The highest Vce is on a clock device whose side is off, with its collector floating up toward the upper pair's emitters.

In the lane the clock comes from the retimer's output followers at 1.318 V at cold, which leaves the tails about 55 mV lower than in the bench. There the tails of ADC 0's first 1:2 fell to 0.377 V at the crossing, the lowest in the lane once the comparators' spine was re-biased. With the clock AC-coupled and re-biased at 0.6 vcc the inner clock sits at 1.414 V at cold, and the lane's operating point gives these tails 0.472 V (`signoff sim signoff/kresta.toml lane --corner cold`, schematic).

## Open items

- units=3.6 (2 Gb/s) and the slow corner were not run.
- The setup and hold times come from a 5 ps sweep step and are upper bounds.
- With the coupled clock only cold was run, and the headroom at typical and fast above predates it.
- The block's operating point has every clock pair balanced, because the clock is AC-coupled. Under KLU the lane's operating point failed at cold until the three re-bias dividers were started near 0.6 vcc (failure notes).
- No mismatch run was made, because the 0.3 V swing leaves every latch far from its offset.
- The bench uses its own bias stand-in, not the bias block.
