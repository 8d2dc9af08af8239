# clock_buffer

The clock buffer is one CML stage with emitter-follower outputs. Two copies (`units=24`, 6 mA) take the bench I and Q clocks behind the lane's 100 ohm termination, and four copies (`units=52`, 13 mA) drive the latch clock pairs of one ADC each. Outputs sit at the lower CML level of the block interfaces, so they drive latch clock pairs directly.

The input is AC-coupled through a 300 fF MIM capacitor a side and rebiased at 0.76 vcc through 2 kohm. We do this because a lower-level input taken straight to the pair puts its emitters one more Vbe down, and the tail then keeps only about 0.3 V at cold (see Headroom). The coupling corner is near 300 MHz, and the bench starts from the operating point, so measurements start after 3.5 ns.

| port | direction | level |
|---|---|---|
| ckp, ckn | in | lower CML level, at least 0.3 V single-ended, AC-coupled inside |
| outp, outn | out | lower CML level (about vcc - 1.04 V), 0.34 V single-ended at typical |
| vcc, vss | supply | 2.5 V, 0 V |
| vbn | bias | tail base bias from `bias` |

| parameter | default | meaning |
|---|---|---|
| units | 52 | total current in 0.25 mA tail units, including the 0.25 mA rebias divider |

The split is `pair = floor(0.375 units)` and `follower = floor((units - pair - 1)/2)` a side, which gives 9 + 2 x 7 + 1 for `units=24` and 19 + 2 x 16 + 1 for `units=52`.

## Sizes

| device | size | reason |
|---|---|---|
| XCinp, XCinn | cap_cmim 14 x 14 um (300 fF) | about six times the pair input |
| XRbiasp, XRbiasn | rppd 1 x 7.5 um (2 kohm) | high-pass corner near 300 MHz, base current drop under 20 mV |
| XRreftop, XRrefbot | rppd 2.4 k and 7.6 k | ref at 0.76 vcc, which keeps the pair collector-base junction near zero bias with a 0.5 V input |
| XCref | cap_cmim 150 fF to vcc | holds ref to vcc at the clock rate |
| XQ1a-f, XQ2a-f | six npn13G2 Nx=1 a side | near peak fT at 0.8 mA a unit in the ADC driver, separate instances for matching |
| XRloadp, XRloadn | rppd w = 0.44 um x pair, l = 2 um | 1.33 k / pair, so the static swing is 0.33 V at every `units` and follows rppd with the tail |
| XQtail | npn13G2 m = pair, rppd unit emitter | pair tail |
| XQ3, XQ4 | four npn13G2 Nx=1 a side | followers, 1 mA a unit at `units=52` |
| XRdropp, XRdropn | rppd w = 0.49 um x follower, l = 2 um | drops 0.3 V ahead of the follower sink so that its Vce stays under 1.6 V at fast |
| XQsinkp, XQsinkn | npn13G2 m = follower, rppd unit emitter | follower sinks, 4 mA a side at `units=52` into 220 fF |

## Testbench

`benches/unit/clock_buffer.sp` drives I and Q at 8 GHz (+200 ppm) from 50 ohm a side with 20 ps edges and 0.5 V single-ended at the terminated pins, common mode vcc - 1.0 V, with 150 fF of pad on each pin and a 100 ohm rppd termination. Each input buffer drives two ADC drivers (the second one with the pair swapped) and one `divider_cml` instance. On Q the divider is a dummy, so that both input buffers see the same load. Each ADC driver is loaded with fourteen latch clock pairs, lumped as 190 fF behind 10 ohm a side, plus 30 fF of wire for a 200 um spine. The bias comes from the `bias` block. Delays run from the pin crossing to the sampling (rising) crossing of each ADC driver output.

## Results

All figures are from the schematic, `benches/unit/clock_buffer.sp`.

| figure | typical | cold | fast |
|---|---|---|---|
| input buffer delay (ps) | 8.9 | 10.2 | 7.1 |
| pin to ADC 0 clock delay (ps) | 16.1 | 18.9 | 12.7 |
| pin to ADC 1, 2, 3 clock delay (ps) | 16.1, 16.0, 16.0 | 18.9, 18.5, 18.5 | 12.7, 12.6, 12.6 |
| spread of the four delays (ps) | 0.13 | 0.32 | 0.03 |
| duty cycle, ADC 0 (%) | 49.9 | 49.7 | 50.0 |
| output swing, single-ended (V) | 0.344 | 0.344 | 0.348 |
| output common mode below vcc (V) | 1.043 | 1.073 | 1.057 |
| rise, 20 to 80% (ps) | 11.7 | 14.0 | 8.9 |
| fall, 20 to 80% (ps) | 14.3 | 15.9 | 12.6 |
| input buffer current (mA) | 6.04 | 5.50 | 6.74 |
| ADC driver current (mA) | 13.07 | 11.91 | 14.58 |

The fall is slower than the rise because the follower sink, not the follower, discharges the 220 fF load.

The spread in the table is systematic. It stays this small only because Q carries a dummy divider, so the lane top must carry the dummy too. Without it the divider's load would slow the I path against Q.

With mismatch, we ran the same testbench at typical with the kit's mismatch libraries for HBTs and resistors (hbt_typ_mismatch, res_typ_mismatch) and five fixed seeds, with `MISMATCH_SEED=N benches/unit/run benches/unit/clock_buffer.sp typical` for N = 1 to 5 at commit be182c5, schematic. The bias block and the dividers carry their own mismatch in these runs.

| seed | ADC 0 (ps) | ADC 1 (ps) | ADC 2 (ps) | ADC 3 (ps) | spread (ps) | ADC 0 duty (%) |
|---|---|---|---|---|---|---|
| 1 | 16.19 | 15.70 | 15.89 | 15.77 | 0.48 | 49.83 |
| 2 | 16.67 | 16.35 | 16.38 | 16.31 | 0.36 | 49.37 |
| 3 | 16.07 | 15.98 | 15.66 | 16.07 | 0.41 | 50.08 |
| 4 | 16.43 | 16.42 | 15.95 | 16.12 | 0.48 | 49.91 |
| 5 | 15.59 | 15.96 | 16.15 | 15.74 | 0.57 | 50.59 |

The worst spread is 0.57 ps against the 2 ps quadrature budget between sampling instants. Part of it is duty-cycle error from the input buffer's offset, which moves ADC 0 and ADC 2 (or ADC 1 and ADC 3) apart, and part is the delay difference between the I and Q input buffers. Five seeds are not a worst case, and the comparators' own aperture mismatch comes on top, so the margin is smaller than the table suggests. More pair units in the input buffer should reduce it, which was not tried.

## Headroom

Measured over the last 2 ns of `benches/unit/clock_buffer.sp`, schematic. Tail and sink figures are the lowest collector-to-emitter voltage after the unit degeneration. The last column is the highest Vce of the pair, tail and sinks.

| instance | corner | tail Vce min (V) | sink Vce min (V) | follower Vce max (V) | highest Vce, other devices (V) |
|---|---|---|---|---|---|
| input buffer | typical | 0.961 | 0.911 | 1.177 | 1.432 |
| ADC driver | typical | 0.951 | 0.870 | 1.215 | 1.415 |
| input buffer | cold | 0.836 | 0.764 | 1.203 | 1.440 |
| ADC driver | cold | 0.819 | 0.720 | 1.245 | 1.423 |
| input buffer | fast | 1.035 | 1.004 | 1.202 | 1.478 |
| ADC driver | fast | 1.038 | 0.970 | 1.230 | 1.457 |

The highest Vce belongs to the switching pair when its collector is at vcc. Every tail keeps at least 0.4 V and no device exceeds 1.6 V at either corner.

Note that the lower CML level cannot be taken straight to a series-gated clock pair with a unit tail under it at cold. The ADC driver output sits at 1.302 V at cold. A clock unit at 0.5 mA has a Vbe near 0.88 V at 0 C with the wcs models (0.85 V at 0.25 mA and 0.91 V at 1 mA, measured on one npn13G2), and the unit degeneration drops 0.12 V, so the tail keeps about 0.31 V against the 0.4 V rule. This is why the clock inputs of this block, `divider_cml` and `retimer` are AC-coupled and rebiased inside.

## Not done

- The mismatch run covers five seeds at typical only.
- The latch clock load is an RC stand-in, not fourteen comparator instances.
- The slow corner was not run.
