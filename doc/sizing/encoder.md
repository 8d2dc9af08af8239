# Encoder

The encoder turns the seven thermometer bits of one flash ADC into a three-bit binary code. It corrects single bubbles, forms a Gray code, retimes the three Gray bits with two CML master-slave flip-flops in series and only then converts them to binary. All of it is HBT CML on vcc.

- corrected bits: ck = majority of t(k-1), tk and t(k+1), with t0 high and t8 low
- Gray: g2 = c4, g1 = c2 and not c6, g0 = (c1 and not c3) or (c5 and not c7)
- binary, after the flip-flops: b2 = g2, b1 = g2 xor g1, b0 = b1 xor g0

Binary formed ahead of a latch lets one undecided comparator reach several output bits at once, so a late t4 on a 3 to 4 step could be captured as any code. With the flip-flops on the Gray bits an undecided comparator moves exactly one Gray bit, and it resolves inside the flip-flops into one of the two neighbouring codes. Every single bubble decodes within one LSB of the code it sits in.

| port | level | notes |
|---|---|---|
| t1p/t1n to t7p/t7n | upper CML | comparator outputs |
| ckp, ckn | lower CML | the flip-flops' clock, a branch of the ADC clock of its own; AC-coupled inside |
| b0p/b0n, b1p/b1n, b2p/b2n | upper CML, 0.3 V | each drives one demux_cml data input and its route |
| vcc, vss, vbn | | 2.5 V, ground, tail bias |

## Timing

Both flip-flops capture on the rising clock edge, the edge on which the comparators update. A sample taken at edge 0 reaches the first flip-flop's master, through the comparator and two summing gates, about 33 ps after edge 0 at typical. The first flip-flop takes it at edge 1 and the second at edge 2. The binary code then follows edge 2 by the flip-flop's clock-to-output delay and one or two XOR gates, and it holds for one period.

The first flip-flop's hold margin is the comparator's clock-to-output delay plus the majority gate, less any lead of the spine's edge over the branch's. The branch is a `units=24` clock_buffer on the same I or Q nets as the ADC's spine driver, and its edge at the latches follows the spine's by about 1 ps.

## Topology

The bubble correction and the Gray gates are summing gates on one level. Each input drives a pair with its own 0.25 mA tail unit, and all pairs of a gate share one pair of 500 ohm loads, so the output's sign is the majority of its inputs. A constant input is a single device with its base on vcc. g1 is the majority of c2, not c6 and a constant low. g0 counts c1, not c3, c5 and not c7 against a constant low, which is 2 or 3 on any corrected code, so it too is a majority. The outputs are 0.125 V differential when one input disagrees and 0.375 V when none does. Only their sign matters, because the flip-flops' masters amplify it to full swing.

Points that are not obvious from the netlist:

- A pair on the upper level would leave its tail collector one Vbe below vcc, 1.7 V at fast. Each pair has a 1.2 kohm rppd between its emitters and its tail, which drops 0.3 V.
- The flip-flops are four series-gated latches a bit, with the data and hold pairs on the upper level and the clock pair under them. The clock is AC-coupled inside the encoder and rebiased at 0.64 vcc, so the tails keep 0.4 V at cold while the clock pair keeps its Vce.
- After the second flip-flop, b1 and b0 are series-gated XORs with their lower inputs through emitter followers, and b2 is a single level on the shifted g2 with cascodes on both sides. A lower-pair device that would steer straight into a load gets a cascode with its base on vcc.
- The followers pull down through rppd resistors, because a unit tail under a follower would see 1.7 V at fast.

## Sizes

| device | size | reason |
|---|---|---|
| summing pairs and constant devices | npn13G2 Nx=1, one tail unit each | 0.25 mA, and the smallest device keeps each comparator's load to three bases |
| summing loads | rppd w=1u l=1.67u (500 ohm) | 0.125 V a unit, at most 0.375 V drop on a corrected code |
| pair series resistors | rppd w=1u l=4.37u (1.2 kohm) | 0.3 V drop, keeps the tails under 1.6 V at fast |
| latch pairs (data, hold, clock) | npn13G2 Nx=1 | 1 mA stays near peak fT for Nx=1 |
| latch tails | four units (1 mA) | faster regeneration than the 0.5 mA of a logic gate |
| latch loads | rppd w=2u l=2u (300 ohm) | 0.3 V at 1 mA |
| clock coupling | cap_cmim 18 x 18 um (490 fF) | about six times the twelve clock-pair bases on each side |
| clock rebias | 2 kohm to a 3.6 k over 6.4 k divider, 150 fF on the tap | 0.64 vcc, corner near 150 MHz |
| XOR and b2 tails | three units (0.75 mA), 400 ohm loads | 0.3 V into the output route |
| followers | npn13G2 Nx=1, rppd w=0.5u l=20u pulldown | about 0.15 mA, drives one or two lower pairs |
| wire loads | Cw 3 to 23.5 fF | 20 to 30 um of Metal3 at 0.15 fF/um, and the clock spine's 120 um of TopMetal1 at 0.16 fF/um with its 4.3 fF bottom plate. The outputs are loaded with their routes where the ADC is placed |

## Testbench

`benches/unit/encoder.py CORNER FOLDER` writes and runs the deck. Seven comparators take their differential inputs from bench sources through 18 ohm, each step centred on the falling clock edge ahead of its sample. A bench clock (8 GHz, 50 ohm a side, 20 ps edges, 150 fF pads, 100 ohm termination) drives a `units=24` input buffer, which drives the spine (`units=52` into the flash ADC's coupling capacitors, re-bias and 300 um spine, with the seven comparators) and the encoder's branch (`units=24`). Each comparator's preamp outputs carry the flash ADC's 12 fF routes without the averaging resistors. Each output drives a replica demux_cml input (`units=12`, clock held). Every wire load is the lane's. The bias comes from the bias block.

The main run takes the codes 0 to 7 and back with some full-scale jumps, all 42 single-bubble patterns and a late t2, t4 and t6 (0.5 mV after a 25 mV sample the other way, in both directions). Every other comparator has 25 mV of overdrive. A comparator remembers its last decision by 2 to 5 mV, so 0.5 mV after a sample the other way is not late at all. The imbalance runs (`--calibrate`, then `--sweep-at`) therefore first find the comparator's balance point after a fixed history of two 25 mV samples the other way, and then place t4, and a late t2, t4 and t6, at that point plus small offsets. Each code is read two periods and 95 ps after its sampling edge at the spine. It must lie within one LSB of the intended code, a bubble must give exactly what the majority and Gray formulas give, and every bit must be at least 0.15 V from zero. The deck also prints the span over which every bit holds 0.15 V on its side around that instant, the least setup and hold at each flip-flop's master input against the branch clock at the latches (over the deterministic samples), and the highest and lowest Vce over the whole transient.

## Results

All figures come from the schematic, the encoder deck (`benches/unit/encoder.py`) at the corner named. Times are measured from the spine's rising edge at the comparators (the sampling edge). The code window is the span around the read instant over which every output bit holds at least 0.15 V on its side, so it is a little narrower than the span between zero crossings. The typical column was run with the present wire loads and the comparators on the flash ADC's AC-coupled spine, and the other columns with the earlier loads and the comparators on the driver's output.

| figure | typical | slow | cold | fast |
|---|---|---|---|---|
| supply current (mA) | 22.39 | 20.08 | 20.35 | 25.05 |
| samples checked, code errors | 80, 0 | 132, 0 | 80, 0 | 80, 0 |
| branch edge after spine edge (ps) | 1.65 | 1.59 | 1.21 | 1.07 |
| code valid from (ps) | 307.7 | 307.2 | 301.6 | 286.0 |
| code valid to (ps) | 390.5 | 391.9 | 390.4 | 385.8 |
| middle of the code (ps) | 349.1 | 349.6 | 346.0 | 335.9 |
| branch edge to code valid, clock-to-output (ps) | 56.1 | 55.6 | 50.4 | 34.9 |
| first flip-flop, setup / hold (ps) | 91.2 / 14.1 | 82.0 / 18.5 | 87.0 / 16.5 | 96.5 / 11.1 |
| second flip-flop, setup / hold (ps) | 117.3 / 7.6 | 115.3 / 9.5 | 116.3 / 8.5 | 119.2 / 5.8 |

The first flip-flop's hold is the comparator's delay plus one summing gate, less the branch's lag behind the spine. The second flip-flop's hold is the first one's clock-to-output delay, as in any chain of master-slave flip-flops on one clock. Every bubble pattern decoded to the code that the majority and Gray formulas give, which lies within one LSB of the code it sits in.

The slow run also carried an early form of the imbalance sweep, 52 samples around zero, which the comparator decided at its normal delay (see the last section). The other runs have 80 samples.

ADC 0's first 1:2 captures on both edges of the retimed 4 GHz clock, which follows the falling edge of ADC 0's encoder branch by the retimer's delay. The deck's `--capture i` run builds that path as the lane has it: the divider on I, the retimer clocked from the branch with the pair swapped, and three demux_cml (`units=12`) on the encoder outputs clocked by the retimed clock. It takes the first 20 samples, the plain codes, and measures setup and hold between the zero crossings of the code bits and the retimed clock's crossings, on both edges. The deck has the comparators, not the ladders and front end, ahead of the encoder. `--capture q` clocks the retimer from Q's branch instead, with Q's own input buffer, spine and comparators.

| figure | typical | slow | cold | fast |
|---|---|---|---|---|
| capture after the sampling edge, modulo 125 ps (ps) | 82.0 | 88.2 | not run | 77.6 |
| capture setup (ps) | 44.8 | 40.7 | not run | 47.5 |
| capture hold (ps) | 64.3 | 63.7 | not run | 64.8 |

These capture figures come from runs with the earlier wire loads and the comparators on the driver's output.

At cold the capture deck's operating point did not converge, with KLU or the sparse solver, from the clock at its common mode or at 10% or 100% of its swing, so cold has no capture figure yet. On Q's falling edge at slow the capture fell 116.0 ps after the sampling edge, with 70.0 ps of setup and 34.1 ps of hold, so I's edge leaves the larger least margin. The lane was not run to completion with the retimed encoder.

## Headroom

Measured over the whole transient of the encoder deck, schematic, on every npn13G2 in the encoder. A tail is a device whose base is on vbn.

| corner | highest Vce (device) | lowest tail Vce (device) |
|---|---|---|
| cold (2.375 V, 0 C, ss) | 1.213 V (xqb2a) | 0.430 V (xqb0t1) |
| fast (2.625 V, 0 C, ff) | 1.391 V (xc6c.xqt) | 0.679 V (xm1g0.xqt1) |
| slow (2.375 V, 105 C, ss) | 1.235 V (xc1a.xqt) | 0.466 V (xm1g0.xqt1) |
| typical | 1.287 V (xc6c.xqt) | 0.588 V (xm1g0.xqt1) |

At typical, slow and fast the highest Vce is on a summing pair's tail unit, whose collector sits one Vbe and the 0.3 V series drop below vcc, and the lowest tail is in a first flip-flop master at a crossing of its rebiased clock. At cold the b0 XOR's tail is lowest, at a crossing of its lower input, with 30 mV to spare.

## Code errors from an undecided comparator

An undecided comparator moves one Gray bit, which either resolves inside the comparator and the two flip-flops or reaches the first 1:2 too small for its latches. Both of the codes it can resolve to are within one LSB, so only an unresolved bit is an error.

### Imbalance sweep at slow

After two samples at 25 mV below its threshold, comparator 4's balance point at slow lies at +4.574 mV (`--calibrate`, nine inputs from -4 to +4 mV). Its master's differential output 10 ps after the sampling edge is linear in the input there, 9.8 mV for each mV, and crosses zero at that point. The sweep (`--sweep-at 4.57423e-3`) then put t4 at that point plus and minus 1 mV, 0.1 mV and so on to 10 nV, each after the same history, and t2, t4 and t6 at the point plus and minus 1 uV.

| bit and offset from the balance point | master 10 ps after the edge (mV) | code at the capture | least bit margin (mV) |
|---|---|---|---|
| t4 +1e-3 V | +8.200 | 4 | 274 |
| t4 -1e-3 V | -11.202 | 3 | 295 |
| t4 +1e-4 V | +0.172 | 3 | 295 |
| t4 -1e-4 V | -1.551 | 3 | 294 |
| t4 +1e-5 V | -0.262 | 3 | 295 |
| t4 -1e-5 V | -0.317 | 3 | 295 |
| t4 +1e-6 V | -0.091 | 3 | 295 |
| t4 -1e-6 V | -0.010 | 3 | 295 |
| t4 +1e-7 V | +0.093 | 3 | 295 |
| t4 -1e-7 V | +0.180 | 3 | 295 |
| t4 +1e-8 V | +0.267 | 3 | 296 |
| t4 -1e-8 V | +0.352 | 3 | 292 |
| t2 +1e-6 V | +20.652 | 2 | 285 |
| t2 -1e-6 V | +20.094 | 2 | 283 |
| t6 +1e-6 V | -0.874 | 5 | 295 |
| t6 -1e-6 V | -0.766 | 5 | 291 |
| t4 +1e-6 V | +1.612 | 3 | 295 |
| t4 -1e-6 V | +1.642 | 3 | 294 |

Every sample gave a consistent code with at least 274 mV on every bit at the capture. The t2 and t6 samples took t4's balance point. For t6 it was within about 0.1 mV of its own, but t2's lay about 2 mV lower (its master stood at +20 mV), so the t2 samples were not late. The master's sign 10 ps after the edge does not settle the decision either: samples with up to +0.35 mV there still resolved low. Below about 0.1 mV the sweep no longer sets the imbalance. The master's output 10 ps after the edge wanders between -0.32 and +0.35 mV from sample to sample, about ±35 uV at the input, because the comparator's memory reaches further back than the two samples that were held fixed. So the smallest imbalance that gave a consistent code is every one we could set, and in each the comparator's output had settled long before the first flip-flop closed at 125 ps. A direct bound from the sweep alone (2 x 35 uV x the sample density) is far too loose to be useful, so the rate below rests on the regeneration.

### Regeneration and rate

The flip-flop latch's regeneration time constant is 5.85 ps at slow and 4.64 ps at typical (`benches/unit/encoder_latch.sp`, from 1 mV to 100 mV after the clock edge). The comparator master grows from 10 to 30 mV in 8 ps at slow in the sweep, about 7.3 ps. A bit that is still undecided is amplified by regeneration in these phases before the 1:2 must see it:

| phase | time (ps) | time constant (ps) | e-folds |
|---|---|---|---|
| comparator master, 10 ps after the edge to the end of its hold | 52 | 7.3 | 7.1 |
| comparator slave, until its change reaches the first flip-flop | 22 | 7.3 | 3.0 |
| first flip-flop master, slave, and second flip-flop master, 45 ps each after the clock transition | 135 | 5.85 | 23.1 |
| total | | | 33.2 |

An error needs the bit at the 1:2 to stay under the 1:2 latch's offset, about 4 mV. Referred to the comparator input through the master's 9.8 mV per mV and e^33.2 = 2.6e14, that is a window of 4 / (9.8 x 2.6e14) = 1.6e-15 mV on each side of the threshold. The sample density near each threshold comes from PRBS7 at 800 mVppd through the channel and the front end to ADC 0's input, sampled blind at 2x with the clock 200 ppm fast, 102,400 samples counted within 2 mV of each threshold (`--density` on the response of `benches/unit/adc_input_response.sp`, which loads the front end with ladder stand-ins, schematic):

| threshold (mV) | -150 | -100 | -50 | 0 | 50 | 100 | 150 |
|---|---|---|---|---|---|---|---|
| samples a mV at slow (1e-3) | 1.34 | 1.88 | 1.83 | 1.60 | 1.81 | 1.87 | 1.33 |
| samples a mV at typical (1e-3) | 1.68 | 2.27 | 1.58 | 1.45 | 1.61 | 2.21 | 1.56 |

Each count holds 540 to 930 samples, so each density carries about 4% of counting noise. At slow the centre threshold alone gives 2 x 1.60e-3 x 1.6e-15 = 5.1e-18 code errors a sample. Every comparator moves its own Gray bit through the same regeneration, so all seven give 2 x 11.65e-3 x 1.6e-15 = 3.7e-17 a sample. The model carries this as its code-error term: 3.7e-17 a sample at slow, an estimate from the schematic that leaves out noise and mismatch between the latch halves.
