# bias

The bias block makes the bandgap voltage vbg and the tail bias vbn for the whole lane. A Brokaw cell settles at its zero-TC point near 1.04 V, and a resistive divider lifts its output to 1.2 V. The current through that divider, vbg over 4.8 kohm of rppd, is the reference. It is copied into one tail unit (npn13G2 Nx=1 with its w=1u l=1.5u rppd emitter resistor), whose base is vbn. Every tail unit in the chip therefore sinks the reference current. Because the reference is vbg over rppd, tail currents follow the rppd corner and CML swings hold their value, as the Block interfaces note requires (Supplies and bias).

All figures below come from the schematic.

## Topology and sizes

- **Core.** Qa is 4 unit instances and Qb is 32, both Nx=1, so the ratio is 8 and the pair's random offset is about 1.4 mV at 10% IS per instance. R2 (1.07 kohm) sets 50 uA a side from 53 mV of ΔVbe. R1 (2.96 kohm) scales the PTAT term until the core has no first-order TC. A PMOS mirror (MPa, MPb, 40u/2u) forces equal currents, and MPo (200u/2u) closes the loop into the divider. MPo carries five times the current of MPa and has five times its width, so collb and colla sit within a few millivolts of each other.
- **Divider.** Rrefa (0.64 kohm) over Rrefb (4.15 kohm) gives 1.2 V at the top for 1.04 V at the core. Their sum is the 4.8 kohm reference resistor.
- **Compensation.** A Miller capacitor of 3.7 pF with 1 kohm in series sits across MPo. The 1 kohm is above 1/gm of MPo, so the zero stays in the left half-plane.
- **Start-up.** A weak PMOS (0.5u/20u) holds node su high until ref passes about 0.8 V. While su is high, MNsu pulls collb low, which turns MPo on and lifts the core out of its zero-current state. Once ref is up, MNdet pulls su to a few millivolts and MNsu is off.
- **vbg buffer.** A unity-gain two-stage buffer (4 against 4 unit npn13G2, 8 kohm rppd tail, PMOS mirror, MPx output with an 8 kohm pull-down, 3 pF and 4 kohm Miller) drives the vbg pin. Without it any load on vbg would add to the current of MPo and so to every tail current in the chip.
- **Tail replica.** MPc copies MPo into the diode-connected level shifter Qd and the replica tail Qr. Qd keeps Qr at 0.8 V of Vce, because a replica collector at vbn plus one Vbe would put Qr at 1.67 V.
- **vbn buffer.** Qf (Nx=8) is the beta helper that carries the base current of the lane's tails, about 0.4 mA for 1200 units at typical. A 1.85 kohm rppd keeps 0.5 mA in it with no load. A 150 ohm collector resistor holds Qf under 1.6 V at the fast corner. The vbn decoupling is four cap_cmim of 2.4 pF, and 1.4 pF on the helper node sets the dominant pole of the vbn loop.

## Testbench

The testbench `benches/unit/bias.sp` loads vbn with 1200 tail units at 1.2 V of collector voltage (one observed unit and 1199 on one instance with m), 2 pF of vbn wiring and 0.5 pF of vbg wiring. It ramps vcc from 0 to the corner supply in 100 ns for the start-up run, with every node starting at zero (uic), sweeps vcc over ±5% and the temperature over 0 to 105 C in 15 C steps, loads vbg with 50 uA, and steps vbn by 0.5 mA and vbg by 20 uA in the transient.

## Results at typical

Figures from `benches/unit/bias.sp` at typical (tt, 2.5 V, 27 C), schematic.

| quantity | value |
|---|---|
| vbg | 1.2008 V |
| vbn | 0.9330 V |
| tail unit current | 251.3 uA |
| 1200 tail units | 301.3 mA |
| supply current, tail base current included | 1.72 mA |
| vbg against vcc | -1.37 mV/V |
| tail current against vcc | +1.08 %/V |
| vbg over 0 to 105 C (box) | 10.4 ppm/K (1.2007 V at 0 C, 1.1995 V at 105 C) |
| tail current over 0 to 105 C | 252.2 to 247.8 uA, the rppd TC |
| vbg and tail current with 50 uA on vbg | -0.03 mV and under 0.001% |
| vbn dip for a 0.5 mA step | 9.5 mV, settled within 3 ns, no ringing |
| vbg dip for a 20 uA step | 20.5 mV, vbn moves by 0.06 mV |
| start-up from zero, vcc ramp 0 to 2.5 V in 100 ns | vbg reaches 1.1 V at 100 ns and 1.2008 V by 400 ns |

The loop margins were checked with hand-run loop-gain decks that break each loop through a large inductor. These decks are not kept in the project. The Brokaw loop has 52 dB of gain, 4 MHz of unity-gain frequency and 82 degrees of phase margin at typical. The vbg buffer has 138 MHz and 82 degrees, and no corner falls below 77 degrees.

## Corners

Figures from `benches/unit/bias.sp` at each corner, schematic. The tail current follows rppd by design.

| corner | vbg (V) | vbn (V) | tail unit (uA) | supply (mA) | vbg TC (ppm/K) | start-up, vbg at 1.1 V |
|---|---|---|---|---|---|---|
| typical | 1.2008 | 0.9330 | 251.3 | 1.72 | 10.4 | 100 ns |
| slow | 1.2086 | 0.8640 | 223.6 | 2.15 | 11.8 | 121 ns |
| cold | 1.2071 | 0.9622 | 229.4 | 1.72 | 11.8 | 161 ns |
| fast | 1.1964 | 0.9546 | 279.8 | 1.66 | 24.4 | 95 ns |

## Headroom

Figures from the operating point of `benches/unit/bias.sp`, schematic. Vce is taken from collector to emitter. For Qr it is measured above its emitter resistor. The buffer tail is an rppd resistor with its common mode fixed by vbg.

| device | cold (2.375 V, 0 C, wcs) | fast (2.625 V, 0 C, bcs) |
|---|---|---|
| Qa (core, 4 units) | 0.99 V | 1.32 V |
| Qb (core, 32 units) | 0.92 V | 1.26 V |
| Qba (buffer input) | 0.73 V | 1.06 V |
| Qbb (buffer feedback) | 0.90 V | 1.24 V |
| buffer tail resistor | 0.45 V | 0.45 V |
| Qd (level shift) | 0.85 V | 0.84 V |
| Qr (replica tail, above its degeneration) | 0.83 V | 0.81 V |
| Qf (vbn helper) | 1.25 V | 1.57 V |
| tail unit in the testbench load | 1.09 V | 1.08 V |

Every npn13G2 stays under 1.6 V. The closest is Qf at the fast corner (1.57 V), whose collector drop falls with the base current of the tails that hang on vbn. With no tail on vbn at all it reaches 1.59 V (hand-run operating point at fast, schematic). The replica tail keeps 0.81 V.

## Not done

- The operating point of the block needs gmin stepping (a few seconds) from the default all-zero guess, and a .nodeset on the core nodes did not avoid it. The dc temperature sweep of the testbench is therefore kept to 15 C steps.
- No mismatch run. The ΔVbe pair, the PMOS mirror and the divider are sized for matching but the spread of vbg and of the tail current has not been simulated.
- The loop-gain decks are hand-run and not in the project.
- Qf has 9 mV of margin to 1.6 V at the fast corner with no tail on vbn. A 250 ohm collector resistor gave 1.54 V, but with it the cold corner's front-end transient slowed to a crawl (under 150 ps simulated in 13 minutes), so it was put back to 150 ohm until that is understood.
- The tail current follows rppd (229 uA at cold, 280 uA at fast). A tail current that is constant over the resistor corners would need an off-chip or trimmed reference.
