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
| wire loads | Cw 2 to 12 fF | 20 to 120 um at 0.1 fF/um |

## Testbench

`benches/unit/encoder.py CORNER FOLDER` writes and runs the deck. Seven comparators take their differential inputs from bench sources through 18 ohm, each step centred on the falling clock edge ahead of its sample. A bench clock (8 GHz, 50 ohm a side, 20 ps edges, 150 fF pads, 100 ohm termination) drives a `units=24` input buffer, which drives the spine (`units=52` with the seven comparators and 20 fF of wire) and the encoder's branch (`units=24` with 15 fF of wire). Each output drives a replica demux_cml input (`units=12`, clock held) and 10 fF of route. The bias comes from the bias block.

The samples are the codes 0 to 7 and back with some full-scale jumps, all 42 single-bubble patterns, a late t2, t4 and t6 (0.5 mV after a full-scale sample the other way, in both directions), and at slow the imbalance sweep. Every other comparator has 25 mV of overdrive. Each code is read two periods and 95 ps after its sampling edge at the spine. It must lie within one LSB of the intended code, a bubble must give exactly what the majority and Gray formulas give, and every bit must be at least 0.15 V from zero. The deck also prints the span over which every bit holds 0.15 V on its side around that instant, the least setup and hold at each flip-flop's master input against the branch clock at the latches (over the deterministic samples), and the highest and lowest Vce over the whole transient.

## Results

RESULTS_TABLE

## Headroom

HEADROOM_TABLE

## Code errors from an undecided comparator

SWEEP_TEXT
