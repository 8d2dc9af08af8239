# Encoder

The encoder turns the seven thermometer bits of one flash ADC into a three-bit binary code, all in CML at the upper level (high at vcc, 0.3 V single-ended swing). It first forms a Gray code and then converts it to binary:

- g2 = t4, g1 = t2 and not t6, g0 = (t1 and not t3) or (t5 and not t7)
- b2 = g2, b1 = g2 xor g1, b0 = b1 xor g0

Each Gray bit depends on at most four thermometer bits, which limits what a bubble can do. For a single bubble next to the code boundary (for example 1101000) the output lies within one LSB of the nearer valid code, except for 0100000 and 1111101, which decode to 3 and 4 and are two LSB off. A bubble further from the boundary can cost up to 6 LSB (0001000 decodes to 7). These values follow from the formulas, and the testbench confirms that the circuit matches the formulas on every pattern.

The encoder is combinational, so a code is valid from the comparator update plus the encoder delay until the next update plus the same delay.

| port | level | notes |
|---|---|---|
| t1p/t1n to t7p/t7n | upper CML | from the comparator outputs |
| b0p/b0n, b1p/b1n, b2p/b2n | upper CML | each drives one demux_cml data input and its route |
| vcc, vss, vbn | | 2.5 V, ground, tail bias |

## Topology

Every gate is series-gated on two levels. The gates that drive b0 and b1 run at 0.75 mA with 400 ohm loads, the others at 0.5 mA with 600 ohm loads. The upper pairs take their inputs at the comparator level. Each lower pair takes its input one Vbe down, through an emitter-follower pair.

| output | function | upper input | lower input | gates deep |
|---|---|---|---|---|
| g1 | t2 and not t6 | t2 | t6 (follower) | 1 |
| a | t1 and not t3 | t1 | t3 (follower) | 1 |
| c | t5 and not t7 | t5 | t7 (follower) | 1 |
| g0 | a or c | a | c (follower) | 2 |
| b1 | t4 xor g1 | g1 | t4 (follower) | 2 |
| b0 | b1 xor g0 | b1 | g0 (follower) | 3 |
| b2 | t4 | none | t4 (follower) | 1 |

Points that are not obvious from the netlist:

- Three levels of series gating do not fit. At cold the lower pair's emitters already sit only about 0.55 V above ground, and the tail needs 0.4 V, so every gate has two levels and b0 is three gates deep.
- In the AND and OR gates one lower device steers its current straight into a load. Its collector would sit at vcc with its emitter two Vbe down, which is 1.7 V at fast, over the 1.6 V limit of npn13G2. That device feeds the load through a cascode with its base on vcc. The b2 buffer has a cascode on both sides for the same reason.
- b2 is buffered from the shifted t4 rather than from t4 itself. A single pair on the upper level would put its tail collector one Vbe below vcc, again 1.7 V at fast.
- The followers pull down through rppd resistors instead of tail units. A unit tail under a follower output would also see 1.7 V at fast. The follower output has a fixed common mode, so a resistor tail is allowed there.
- Where a gate has one late input, it goes to the upper pair (g1 into b1, b1 into b0), so the extra follower delay lands on the earlier signal.

## Sizes

| device | size | reason |
|---|---|---|
| switching pairs, cascodes | npn13G2 Nx=1 | 0.5 mA is well inside one emitter's range, and the smallest device keeps each input's load low |
| gate tails | two units (npn13G2 Nx=1 with rppd w=1u l=1.5u each), three for b0 and b1 | 0.5 mA, or 0.75 mA where a gate sits on the longest paths and drives the output route |
| gate loads | rppd w=1u l=2.06u (600 ohm), l=1.29u (400 ohm) for b0 and b1 | 0.3 V swing, which follows the bias over resistor corners |
| followers | npn13G2 Nx=1 | each drives one or two lower pairs |
| follower pulldowns | rppd w=0.5u l=20u (10.3 kohm) | about 0.15 mA at typical, enough for a 2 to 4 fF load edge |
| wire loads | Cw 2 fF on each internal net | 20 um of route at 0.1 fF/um |

There are seven gates and six follower pairs, with 36 npn13G2 in the gates and cascodes, 16 in the tails and 12 in the followers.

## Testbench

The encoder bench drives each thermometer input from a 0.5 mA CML stage with 600 ohm loads, which has the comparator output's level and impedance. That stage is driven at the lower level through 50 ohm with 20 ps edges. Each output drives a replica demux_cml (units=12, clock held with ckp high) and 10 fF of route. The bias is a bench stand-in, a diode-connected tail unit fed with 1 V over an rppd unit scaled to 0.25 mA, so the unit current follows the resistor corner as the bias block's does. The bias block itself was not in these runs.

The code steps from 0 to 7 and back to 0 at one code each 125 ps, the comparator update rate, which covers all 14 single-step changes. It then applies the 42 single-bubble patterns (one bit flipped away from the code boundary) at the same rate. At the end of each 125 ps segment every output must be on the side that the Gray formulas give, by at least 0.15 V differential.

The delay is measured from the crossing of the input that changed to the last crossing of any output. The valid time is measured to the moment after which every output stays at least 0.15 V (differential) on its correct side, so it includes glitches on outputs that do not change. For the bubble segments several inputs change at once and the time is taken from the source edge, which adds the driver's delay.

## Results

All figures come from the schematic, benches/unit/encoder.sp.

| figure | typical | cold | fast | slow |
|---|---|---|---|---|
| supply current (mA) | 5.74 | 5.10 | 6.44 | 5.19 |
| codes checked, errors | 56, 0 | 56, 0 | 56, 0 | 56, 0 |
| worst delay, single steps (ps) | 31.8 | 37.0 | 26.0 | 42.8 |
| worst valid time, single steps (ps) | 40.8 | 47.3 | 33.3 | 53.3 |
| worst valid time, bubble patterns (ps) | 46.8 | 53.8 | 37.8 | 60.8 |

The longest paths run from t6 and t7 to b0. b2 is valid about 29 ps after its input at typical and b0 at most 41 ps after, so the code is stable for at least 84 ps of the 125 ps period at typical.

With every gate at 0.5 mA the slow corner took 67.3 ps to a valid code. The output nodes set that delay (600 ohm into the demux_cml input, the b0 upper pairs and the route), because raising every follower from 0.15 to 0.25 mA gained only 1.3 ps at slow (encoder bench with that variant). Running the b0 and b1 gates at 0.75 mA with 400 ohm loads brought it to 53.3 ps at slow for 0.5 mA more.

## Headroom

Measured over the whole transient of the encoder bench, schematic.

| corner | highest Vce (device) | lowest tail Vce (device) | lowest Vce of a switching device |
|---|---|---|---|
| cold (2.375 V, 0 C, wcs) | 1.25 V (XQg0a) | 0.418 V (XQb0t1) | 0.28 V |
| fast (2.625 V, 0 C, bcs) | 1.26 V (XQg0a) | 0.69 V (XQb0t1) | 0.27 V |
| typical | 1.23 V (XQg0a) | 0.60 V (XQb0t1) | 0.25 V |

Every tail keeps at least 0.4 V and no device reaches 1.6 V at cold and fast. The lowest tail is in the 0.75 mA b0 gate at a crossing of its lower input, when the common emitter drops while both sides conduct. The 0.5 mA gates keep 0.437 V at cold (XQat1). The lowest switching Vce occurs on the XOR upper pairs during a transition, when both pairs briefly pull the same load. Statically it is Vbe less the swing, about 0.55 V.

## Open items

- The supply current is 5.74 mA at typical against the 5 mA budget, and 6.44 mA at fast because the follower pulldowns are resistors that follow vcc and the resistor corner.
- The cold tail margin of the b0 gate is 18 mV.
- No mismatch run was made, because the 0.3 V swing leaves every pair far from its offset.
- The bench uses its own bias stand-in, not the bias block.
