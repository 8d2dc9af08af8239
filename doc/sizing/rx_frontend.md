# rx_frontend

The front end terminates the line, equalises it with one emitter-degenerated CTLE pair and drives the four flash ADCs through four emitter-follower pairs. The input is DC-coupled. Each pin goes through a 50 ohm untrimmed rppd to an on-chip VTERM, and the CTLE bases sit on the pins, so the input common mode is VTERM. The CTLE collectors feed all four follower pairs, and follower pair k drives the two ladder centre taps of ADC k (outkp to the p ladder, outkn to the n ladder).

Figures come from the schematic unless they are marked as extracted (Layout).

## Topology and sizes

| part | size | current at typical | reason |
|---|---|---|---|
| termination | rppd w=10u l=1.67u, one a side | none at DC | 50 ohm (measured 50.35 ohm a side at 20 MHz) |
| VTERM divider | rppd 600 ohm over 1900 ohm | 1.0 mA | VTERM = 0.76 vcc |
| VTERM decoupling | 4 x cap_cmim 60u x 60u | | about 22 pF |
| CTLE input | 8 unit npn13G2 a side | 2 mA a side | unit instances for matching, input capacitance under 80 fF |
| CTLE tails | 8 tail units a side | 2 mA a side | split tails so the degeneration can be an RC |
| series degeneration | rppd 48 ohm a side (w=10u) | | sets the high-frequency gain |
| RC degeneration | rppd 260 ohm with 0.5 pF cap_cmim between the two tails | | sets the low-frequency gain, zero near 1.2 GHz |
| CTLE loads | rppd 92 ohm a side (w=6u) | | 0.18 V drop puts the follower outputs near vcc - 1 V |
| followers | 4 pairs, 8 unit npn13G2 a side | 2 mA a side | threshold budget of the ADC, 350 fF of ladder load |
| follower tails | 8 tail units a side, their collectors behind one rppd of 125 ohm (w=8u) | 2 mA a side | the resistor keeps the tails under 1.6 V of Vce at fast |
| wire loads | none in the schematic | | the extraction of the drawn block carries them (Layout) |

The supply current is 21.2 mA at typical (budget 22 mA): 4 mA in the CTLE, 16 mA in the followers and 1 mA in the divider.

VTERM must track vcc, so it is taken from vcc by a divider. The CTLE's collector level is tied to vcc by the ADC common mode, so a fixed VTERM would either starve the CTLE tails at cold or push the CTLE above 1.6 V of Vce at the fast corner. At 0.76 vcc both limits hold with margin (see Headroom). The driver's common mode must equal VTERM, because the input is DC-coupled and the divider has a Thevenin resistance of about 460 ohm.

| corner | VTERM | CTLE collector level | follower output level |
|---|---|---|---|
| typical | 1.900 V | 2.313 V | 1.495 V (vcc - 1.005 V) |
| cold | 1.805 V | 2.190 V | 1.341 V (vcc - 1.034 V) |
| fast | 1.995 V | 2.436 V | 1.598 V (vcc - 1.027 V) |

## Testbenches

Every testbench takes vbn from an instance of the bias block and gives the front end, the bias block and the ladder stand-ins their own supply sources. The driver is 50 ohm a side with its common mode at 0.76 vcc, and each pin has the fixed 150 fF pad.

Each output is loaded by a stand-in for one flash ADC's input side, because the flash ADC netlist is not used here yet. It is a 7-tap ladder of 18 ohm rsil segments (w=2u l=3.86u) fed at tap 3, with 1.4 mA from a current source at the top to a sink at the bottom, and a 50 fF capacitor for each comparator input at every tap.

- `benches/unit/rx_frontend_ac.sp` measures the differential gain from the pads to out0, the input capacitance and the differential S11 against 100 ohm. Cin is the imaginary part of the single-ended input admittance over omega, less the 150 fF pad.
- `benches/unit/rx_frontend_pulse.sp` sends one 62.5 ps pulse of 800 mV open circuit (400 mV into 100 ohm, 20 ps edges) through the 14 dB channel (the ch14 subcircuit, with its reference at VTERM) and reads the cursors at out0 at the peak and one UI either side.
- `benches/unit/rx_frontend_tran.sp` sends the first 48 bits of PRBS7 through the same driver and channel and reports swings and the operating point.

## Results at typical

Figures at typical (tt, 2.5 V, 27 C), schematic.

| quantity | value | testbench |
|---|---|---|
| gain at 100 MHz, pads to out0 | -6.52 dB | rx_frontend_ac |
| gain at 8 GHz | +1.22 dB | rx_frontend_ac |
| peaking at 8 GHz over 100 MHz | 7.74 dB | rx_frontend_ac |
| peak gain | +1.40 dB at 6.6 GHz | rx_frontend_ac |
| bandwidth, 3 dB under the peak | 13.2 GHz | rx_frontend_ac |
| bandwidth, 3 dB under the 100 MHz gain | 25.3 GHz | rx_frontend_ac |
| input capacitance a side, pad excluded | 53 fF at 8 GHz, 44 fF at 2 GHz | rx_frontend_ac |
| worst differential return loss, 100 MHz to 8 GHz, 150 fF pads | 12.2 dB (at 8 GHz) | rx_frontend_ac |
| pulse main cursor at the pads | 164.8 mV (41% of 400 mV) | rx_frontend_pulse |
| pulse main cursor at the ADC input | 144.6 mV | rx_frontend_pulse |
| first pre-cursor | 15.0 mV | rx_frontend_pulse |
| first post-cursor | 19.8 mV (13.7% of the main cursor) | rx_frontend_pulse |
| second post-cursor | -12.4 mV | rx_frontend_pulse |
| pulse peak | 144.6 mV | rx_frontend_pulse |
| PRBS swing at the ADC input, differential | +186 to -218 mV (pads +246 to -388 mV) | rx_frontend_tran |
| supply current | 21.2 mA | rx_frontend_ac |

## Corners

Figures from the ac and pulse testbenches at each corner, schematic.

| corner | gain 100 MHz | peaking at 8 GHz | bandwidth under peak | Cin at 8 GHz | worst RL | main cursor | first post-cursor | supply |
|---|---|---|---|---|---|---|---|---|
| typical | -6.52 dB | 7.74 dB | 13.2 GHz | 53 fF | 12.2 dB | 144.6 mV | 19.8 mV (13.7%) | 21.2 mA |
| slow | -6.70 dB | 6.30 dB | 10.3 GHz | 55 fF | 11.8 dB | 144.4 mV | 29.5 mV (20.5%) | 19.1 mA |
| cold | -6.48 dB | 7.57 dB | 11.8 GHz | 55 fF | 11.8 dB | 156.5 mV | 25.0 mV (16.0%) | 19.3 mA |
| fast | -6.45 dB | 8.09 dB | 16.2 GHz | 50 fF | 12.6 dB | 135.9 mV | 14.9 mV (11.0%) | 23.7 mA |

The termination follows rppd (45 to 55 ohm), which moves the pad cursor by about 4%. The CTLE gain holds because its loads and degeneration are all rppd and its currents follow rppd too. At slow the peaking falls to 6.3 dB and the post-cursor grows to 20%, well inside the 40% that the DFE is meant to take.

## Headroom

Figures from `benches/unit/rx_frontend_tran.sp` at cold (2.375 V, 0 C, wcs) and fast (2.625 V, 0 C, bcs), schematic. Operating point values are with no differential input. Transient values are the extremes over the PRBS run after the channel delay, which includes a run of six equal bits. Tail Vce is measured from the tail collector to the top of its emitter resistor. Units in parallel share their nodes, so one value stands for every unit of a group, and the four follower pairs print the same values.

| device | limit | cold, operating point | cold, transient | fast, operating point | fast, transient |
|---|---|---|---|---|---|
| CTLE pair Vce | at most 1.6 V | 1.23 V | 1.03 to 1.51 V | 1.28 V | 1.10 to 1.53 V |
| CTLE tail Vce | at least 0.4 V | 0.75 V | 0.62 V lowest | 0.94 V | 0.82 V lowest |
| follower Vce | at most 1.6 V | 1.03 V | 1.16 V highest | 1.03 V | 1.13 V highest |
| follower tail Vce | 0.4 to 1.6 V | 1.23 V | 1.10 to 1.33 V | 1.48 V | 1.38 to 1.56 V |

At cold the PRBS swing at the ADC input reaches +215 to -246 mV, so the outermost code clips on long runs, as allowed. At typical the CTLE pair spans 1.04 to 1.50 V and its tails keep at least 0.74 V.

The table above predates the tail collector resistor. With the real flash ADC on the outputs the follower tails sat higher than with the ladder stand-in: the adc bench (`signoff sim signoff/kresta.toml adc`, schematic) read 1.587 V at the operating point at fast and 1.641 V over its threshold visits. With 125 ohm between each follower output and its tail collectors, the same bench reads the tails' Vce at 1.13 V (typical), 0.98 V (cold) and 1.23 V (fast) at the operating point, and 1.02 to 1.24 V, 0.87 to 1.08 V and 1.10 to 1.35 V over the visits. The resistor carries the whole tail current and adds nothing to the follower's output node.

## Return loss

The `rl` bench (`benches/rl.py`, run by `make rl` at one corner) holds the front end to the specification's return-loss rows. It builds the model bench's front-end deck: the bias block, the driver of 50 ohm a side at VTERM, the fixed 150 fF pads, and the four flash ADCs on the outputs with their clocks held in track. The flash ADCs are used in place of the ladder stand-in because they are the real next stage, and the model's C_comp is taken from the same measurement. At typical the block deck with the stand-in read 53 fF and 12.2 dB on the schematic, so the load moves Cin by about 1 fF.

The ac sweep runs from 100 MHz to 8 GHz in 20 MHz steps. S11 is taken against 100 ohm from the differential impedance at the pads, pads included, and `return_loss_db` is the lowest return loss over the band. `cin_ff` is the imaginary part of one side's input admittance over omega at 8 GHz, less the 150 fF pad.

Figures from `signoff sim signoff/kresta.toml rl --corner CORNER`. The extracted column is the drawn front end on commit 730ae8d. The schematic column is from commit e4046c8, before the layout, when the schematic still carried its wire estimates.

| corner | return loss, extracted | cin_ff, extracted | return loss, schematic | cin_ff, schematic |
|---|---|---|---|---|
| typical | 12.31 dB | 49.58 fF | 12.23 dB | 51.70 fF |
| slow | 11.80 dB | 52.00 fF | 11.79 dB | 53.19 fF |
| cold | 11.89 dB | 50.54 fF | 11.82 dB | 52.96 fF |
| fast | 12.58 dB | 47.77 fF | 12.53 dB | 49.03 fF |

The input is capacitive across the band, and the extracted runs found the worst point at 8 GHz at every corner. The 9 dB row holds with 2.8 dB to spare, and the 12 dB stretch row is missed at slow and cold. With 200 fF more a side at the pins, as a wide Metal1 plate between pad and termination would add, the bench read 6.95 dB at typical (`benches/rl.py` run by hand on commit e4046c8 with both pin wire capacitors raised from 12 to 212 fF, schematic).

## Layout

The block is drawn by `layout/rx_frontend.py` from the kit's fixed npn13G2 and ptap1 cells and from rppd and cap_cmim PCells of the netlist's sizes, wired with rectangles and single-cut via stacks. Unit counts, pitches and widths are named at the top of the script. `make gds` draws `build/gds/rx_frontend.gds` and `make layout` puts it through `signoff run signoff/rx_frontend.toml` and `signoff extract`. The figure below is written by `python3 layout/rx_frontend.py --png doc/figures/rx_frontend_layout.png`.

![rx_frontend layout](../figures/rx_frontend_layout.png)

### Floor plan

The differential axis is vertical, with p-side resistors and trunks on the left and n-side ones on the right. From the top:

- inp and inn enter at the top edge on Metal5, 7.4 um either side of the axis, and drop over the termination to the CTLE base buses.
- The two termination legs are mirror images about the axis, with their VTERM ends joined by a TopMetal1 bar.
- The CTLE pair is two rows of eight units at 7.4 um pitch that face each other across the base buses. The upper row reads p n n p p n n p and the lower row its inverse, so both sides share one centroid. The inp and inn buses are Metal3, 58 um long and 3 um apart. ctlp runs over the units on Metal3, just past their collector contacts, and ctln over them 1.2 um further out, on Metal4 in the upper row (which the Metal5 input route crosses) and on Metal5 in the lower row. The emitter tracks lie outside the units. Each collector track ends at its last unit.
- The series degeneration resistors sit either side of the axis and the RC degeneration (cap_cmim and rppd) on it.
- The CTLE tails follow in one row of 16 units at 9 um pitch, interleaved p n n p, each tail unit with its own emitter resistor beside it.
- The followers come as two groups of four rows: a tail row, a follower row, a second follower row facing the first 1 um away, and its tail row. The two facing rows share one pair of ctlp and ctln buses on Metal3. The ctlp bus runs over the base edge of the upper row and the ctln bus over that of the lower row, 3.66 um apart, so a base strap is 0.74 um long to its own row's bus and 4.4 um to the other. Follower rows hold 16 units at 7.4 um pitch and tail rows 16 at 9 um, all interleaved p n n p.
- The CTLE collectors reach the follower buses on Metal5 trunks 0.6 um wide, 28.4 um either side of the axis. The CTLE loads sit at the ends of the first follower pair, and each follower pair's tail collector resistors at the block's sides beside its tail row.
- The divider legs and the four 60 um decoupling capacitors close the block at the bottom. VTERM reaches the termination on TopMetal1 along both sides.

Metal1 carries the device straps, Metal2 the emitter straps and resistor drops, Metal3 the horizontal tracks, Metal4 the supply trunks, Metal5 the input route and the CTLE collector trunks, and TopMetal1 VTERM. Every tail row has a ptap1 at each end on vss. The block measures 258.8 by 274.9 um (71,154 um2).

The netlist keeps the kit's npn13G2 defaults and its unit instances. Its wire-load capacitors were taken out when the block was drawn.

### Sign-off and extracted figures

`make layout` on commit 7a70d63 passed DRC with no error, matched in LVS and wrote the extraction. The input capacitance row is judged by `benches/cin.sp`: the bias block supplies vbn, the driver is 50 ohm a side at VTERM behind the 150 fF pads, and the four flash ADCs load the outputs with their clocks held in track, as in the rl bench. Each side's admittance is read from its own current at 8 GHz, less the pad, and the worse side is the figure.

| quantity | typical | slow | cold | fast |
|---|---|---|---|---|
| Cin a side at 8 GHz, extracted (limit 80 fF) | 54.00 fF | 55.59 fF | 54.93 fF | no operating point |
| Cin a side at 8 GHz, extracted, earlier layout | 52.91 fF | 54.77 fF | 53.85 fF | 50.98 fF |
| Cin a side at 8 GHz, schematic | 40.76 fF | | | |
| worst differential return loss, extracted (rl bench) | | 11.70 dB | | |
| worst differential return loss, extracted, earlier layout | 12.19 dB | 11.72 dB | 11.79 dB | 12.46 dB |

The first and fourth rows come from `make layout` and from `signoff sim signoff/kresta.toml rl --corner slow`, both on commit 7a70d63. The rows of the earlier layout come from `make layout` and the rl bench at each corner on commit 815b872. At fast the cin deck's operating point failed (gmin, source and transient stepping under KLU). It fails in the same way on the earlier layout at the present commit (`signoff sim signoff/rx_frontend.toml cin --corner fast` with the layout script of commit dbd852f). Capacitors play no part in an operating point, so the layout is not the cause, which was not isolated. The schematic row comes from `signoff sim signoff/rx_frontend.toml cin --corner typical --schematic` on commit f0a4d67, whose schematic is the present one. The layout therefore adds 13.24 fF a side at the input at typical, well inside the 39 fF between the schematic and the limit. The input nets themselves carry 14.3 fF a side. The CTLE's Miller effect grows as its collectors are loaded less, so the input capacitance rises as the collector load falls (the first floor plan, with 120 fF on each collector, read 49.61 fF, and the earlier layout, with 75 fF, 52.91 fF). The extraction holds 1,026 fF of wiring capacitance over all nets, against 1,073 fF on the earlier layout. The rl bench's cin_ff at slow (55.12 fF) agrees with the cin deck within 0.5 fF.

Each net's capacitance below is the sum of its capacitors in the extracted netlist (`signoff extract signoff/rx_frontend.toml rx_frontend`), on commit 7a70d63 for the present layout and on commit dbd852f, which draws the same shapes as commit 815b872, for the earlier one.

| net | present layout | earlier layout |
|---|---|---|
| inp, inn | 14.18 fF, 14.30 fF | 14.47 fF, 14.63 fF |
| ctlp, ctln | 56.82 fF, 57.77 fF | 74.86 fF, 78.57 fF |
| of it between ctlp and ctln | 6.29 fF | 6.85 fF |
| degp, degn | 28.72 fF, 31.60 fF | 29.05 fF, 31.95 fF |
| emitp, emitn | 26.35 fF, 27.09 fF | 29.33 fF, 30.63 fF |
| out0p, out0n | 31.54 fF, 31.33 fF | 31.44 fF, 31.29 fF |
| out1p, out1n | 31.15 fF, 27.98 fF | 31.20 fF, 27.84 fF |
| out2p, out2n | 31.64 fF, 31.45 fF | 31.55 fF, 31.42 fF |
| out3p, out3n | 30.92 fF, 27.85 fF | 30.78 fF, 27.53 fF |

The schematic's former estimates were 12 fF a pin, 15 fF a CTLE collector and 20 fF an output. The CTLE collectors still carry nearly four times their estimate. The extraction charges about 30 to 40 aF for every micrometre of wire edge on any metal, so the load follows the wiring's length rather than its layer. Of ctlp's 32.7 fF to ground, the two follower buses (about 115 um each) and the 143 um trunk make up most, and the 32 follower bases' own Metal1 strips and their straps the rest. The buses alone come to about 16 fF a side, so no arrangement of these rows reaches the 15 fF estimate. Placing the CTLE pair between the two follower groups would shorten each trunk by about 25 um and was not drawn. The follower outputs gained up to 0.3 fF, mostly to the ctlp and ctln buses that now run over the follower rows' base edges and move with them.

On the earlier layout the model bench at typical (`signoff sim signoff/kresta.toml model --corner typical`, commit 815b872, extracted) read a main cursor of 130.2 mV at the ADC input against 136.9 mV on the schematic, and its adaptation converged in 0.55 us. It was not rerun on the present layout.

The lane and model benches join unit duplicates with `merge_parallel` and identical branches with `join_parallel_branches` (kresta/netlist.py). On the extracted netlist the 16 CTLE input units still merge into two instances and the 64 followers into eight, but the 80 tail units stay apart, because each tail emitter net carries its own extracted capacitors, which are plain elements that the joiner never renames, and whose values differ slightly from unit to unit. The front end thus enters the lane as 90 npn13G2 instances against 20 from the schematic. Joining the tails would mean summing their capacitors, which was not done.

The lane on the extracted front end (`signoff sim signoff/kresta.toml lane --corner CORNER`) gives the figures below. The first floor plan, with 120 fF on each CTLE collector, and the earlier layout are listed for comparison and are not the product.

| figure | first floor plan, typical (commit f0a4d67) | earlier layout, typical (commit c1c21b6) | present layout, typical (commit 7a70d63) | present layout, slow (commit 7a70d63) |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | none printed (0 on re-read) |
| bits_counted | 240 | 240 | 240 | none printed (240 on re-read) |
| inner_eye_mv (limit 75) | 96.53 | 112.72 | 116.36 | none printed (68.79 on re-read) |
| pulse main cursor at the ADC input | 121.1 mV | 129.4 mV | 131.9 mV | 123.4 mV |
| first post-cursor at the ADC input | | | 30.1 mV | 42.4 mV |
| ami_eye_error_pct (limit 20) | 0.1 | 20.88 | 25.46 | none printed (53.98 on re-read) |
| cpu_s | 1,320 | 1,215 | 1,363 | none printed |

At slow the bench stopped before it compared any bit. At one read instant (6548.6 ps) bit 0 of ADC 2's code stood at -29.7 mV, under half of the 300 mV swing, and the bench refuses to guess such a bit. After ADC 2's clock edges its bits changed up to 99.7 ps late against a median of 38.6 ps, which points to a comparator deciding slowly on a sample near a threshold. This was not confirmed. The saved waveforms were read again with the bench's own decision code, once with that bit taken by its sign and once inverted, and both reads gave 0 errors over 240 bits and an inner eye of 68.79 mV, under the 75 mV row. The re-read also found one code where ADC 0's first 1:2 disagreed with the ADC, and an AMI eye of 105.92 mV. The script of the re-read is not kept, and these figures are not the bench's output.

The AMI agreement row was already missed at typical on the schematic (22.13% in the last clean-clone run) and stays on the pending list. With the first floor plan the two eyes agreed within 0.1%, and what moved them apart was not isolated.

The adc bench at typical on the earlier layout (`signoff sim signoff/kresta.toml adc --corner typical`, commit 536406d) read a worst threshold error of 4.37 mV on nominal devices and a highest Vce of 1.483 V. Of its 16 mismatch samples, 1, 4 and 5 found no operating point in the static pass, and the others gave 2.44 to 9.37 mV (failure notes).

The pad_route_plate fault adds a wide Metal1 plate to each input route. On a patched copy of commit 815b872 the cin deck read 250.82 fF a side at typical (197.9 fF more) and the rl bench 6.98 dB, under the 9 dB row, both extracted.

## Not done

- The unit decks load the outputs with a ladder stand-in, not with the flash ADC netlist. The rl and model benches use the flash ADCs.
- The unit decks have no mismatch run. The adc bench's mismatch samples carry the CTLE pair and the followers (flash ADC note).
- The unit decks have no noise analysis. The model bench takes the input-referred noise from a `.noise` run of the front end with a flash ADC (model note).
- The slow corner was run in ac and in the pulse testbench but not in the PRBS transient.
- The unit decks under `benches/unit` still simulate the schematic, now without its wire estimates, so their figures above (taken with the estimates) were not rerun.
- The extraction is capacitance only. Wire resistance in the input route and the VTERM network is not extracted.
