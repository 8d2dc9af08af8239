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
- **vbn buffer.** Qf (Nx=8) is the beta helper that carries the base current of the lane's tails, about 0.4 mA for 1200 units at typical. A 1.85 kohm rppd keeps 0.5 mA in it with no load. A 400 ohm collector resistor drops 0.2 V at that current, so Qf stays under 1.5 V of Vce at fast and at the crossed corners even when nothing but its own pull-down hangs on vbn. The drop grows with the tails' base current, and at cold with 1200 tails Qf still keeps 0.99 V. A first try at 250 ohm had slowed the cold front-end transient to a crawl. With 400 ohm that transient (`benches/unit/run benches/unit/rx_frontend_tran.sp cold` at commit be182c5) runs in 102 CPU s and gives the front end's cold headroom figures unchanged. A diode-connected npn13G2 (Qcl) across the resistor holds the drop to one Vbe, because with 400 ohm alone KLU found no operating point for the lane at cold. With the clamp the lane bench solves its cold operating point with KLU again (`signoff sim signoff/kresta.toml lane --corner cold -j 1` at commit b89b00a, highest Vce 1.293 V, lowest tail 0.425 V, as before the change), and that run decided 240 counted bits without error with a 107.51 mV inner eye (1,557 CPU s on a heavily loaded machine). In operation the drop stays at 0.62 V or less, so the clamp is nearly off. The vbn decoupling is four cap_cmim of 2.4 pF, and 1.4 pF on the helper node sets the dominant pole of the vbn loop.

## Testbench

The testbench `benches/unit/bias.sp` loads vbn with 1200 tail units at 1.2 V of collector voltage (one observed unit and 1199 on one instance with m), 2 pF of vbn wiring and 0.5 pF of vbg wiring. It ramps vcc from 0 to the corner supply in 100 ns for the start-up run, with every node starting at zero (uic), sweeps vcc over ±5% and the temperature over 0 to 105 C in 15 C steps, loads vbg with 50 uA, and steps vbn by 0.5 mA and vbg by 20 uA in the transient. A second operating point takes the bases of the 1199 load units 1 V below vbn, which leaves the helper Qf at its lightest load, as in a bench that carries only one ADC.

## Results at typical

Figures from `benches/unit/run benches/unit/bias.sp typical` (tt, 2.5 V, 27 C) at commit be182c5, schematic.

| quantity | value |
|---|---|
| vbg | 1.2008 V |
| vbn | 0.9329 V |
| tail unit current | 251.1 uA |
| 1200 tail units | 301.0 mA |
| supply current, tail base current included | 1.72 mA |
| vbg against vcc | -1.37 mV/V |
| tail current against vcc | +0.46 %/V |
| vbg over 0 to 105 C (box) | 10.4 ppm/K (1.2007 V at 0 C, 1.1995 V at 105 C) |
| tail current over 0 to 105 C | 252.1 to 247.1 uA, the rppd TC |
| vbg and tail current with 50 uA on vbg | -0.03 mV and under 0.001% |
| vbn dip for a 0.5 mA step | 10.1 mV, settled within 3 ns, no ringing |
| vbg dip for a 20 uA step | 20.5 mV, vbn moves by 0.06 mV |
| start-up from zero, vcc ramp 0 to 2.5 V in 100 ns | vbg reaches 1.1 V at 100 ns and 1.2008 V by 400 ns |

## Corners

Figures from `benches/unit/run benches/unit/bias.sp CORNER` at commit be182c5, schematic, and from `make crossed DECKS=bias` at the same commit for the crossed corners (transistors and passives on opposite corners, datasheet). The tail current follows rppd by design.

| corner | vbg (V) | vbn (V) | tail unit (uA) | supply (mA) | vbg TC (ppm/K) | start-up, vbg at 1.1 V |
|---|---|---|---|---|---|---|
| typical | 1.2008 | 0.9329 | 251.1 | 1.72 | 10.4 | 100 ns |
| slow | 1.2086 | 0.8639 | 223.5 | 2.15 | 11.8 | 121 ns |
| cold | 1.2071 | 0.9622 | 229.4 | 1.72 | 11.8 | 161 ns |
| fast | 1.1964 | 0.9545 | 279.5 | 1.66 | 24.4 | 95 ns |
| fast transistors, hot, low supply | 1.1938 | 0.8540 | 274.2 | 1.80 | | |
| slow transistors, fast passives | 1.2168 | 0.8763 | 274.1 | 2.66 | | |
| fast transistors, slow passives | 1.1906 | 0.9447 | 228.2 | 1.35 | | |

## Headroom

Figures from the operating point of the same runs, schematic. Vce is taken from collector to emitter. For Qr it is measured above its emitter resistor. The buffer tail is an rppd resistor with its common mode fixed by vbg.

| device | cold (2.375 V, 0 C, wcs) | fast (2.625 V, 0 C, bcs) |
|---|---|---|
| Qa (core, 4 units) | 0.99 V | 1.32 V |
| Qb (core, 32 units) | 0.92 V | 1.26 V |
| Qba (buffer input) | 0.73 V | 1.06 V |
| Qbb (buffer feedback) | 0.90 V | 1.24 V |
| buffer tail resistor | 0.45 V | 0.45 V |
| Qd (level shift) | 0.85 V | 0.84 V |
| Qr (replica tail, above its degeneration) | 0.83 V | 0.81 V |
| Qf (vbn helper), 1200 tails on vbn | 0.99 V | 1.40 V |
| Qf (vbn helper), one tail on vbn | 1.20 V | 1.46 V |
| tail unit in the testbench load | 1.09 V | 1.08 V |

Qf sits highest when the fewest tails hang on vbn, because its collector drop then carries only its pull-down current. At every corner and crossing the deck gives the following.

| corner | Qf, 1200 tails | Qf, one tail |
|---|---|---|
| typical | 1.21 V | 1.36 V |
| slow | 0.90 V | 1.32 V |
| cold | 0.99 V | 1.20 V |
| fast | 1.40 V | 1.46 V |
| fast transistors, hot, low supply | 1.21 V | 1.34 V |
| slow transistors, fast passives | 0.88 V | 1.31 V |
| fast transistors, slow passives | 1.41 V | 1.48 V |

With the clamp (commit b89b00a) the same runs give the same vbg, vbn, tail currents and one-tail Qf figures to the last digit shown, and the 1200-tail Qf figures within 2 mV. Every npn13G2 of the block stays under 1.5 V. With the earlier 150 ohm collector resistor Qf read 1.592 V at fast with one tail, as in the adc bench, and 1.603 V with fast transistors and slow passives, over the kit's 1.6 V (failure notes). The replica tail keeps 0.70 V or more at every corner and crossing.

## Not done

- The operating point of the block needs gmin stepping (a few seconds) from the default all-zero guess, and a .nodeset on the core nodes did not avoid it. The dc temperature sweep of the testbench is therefore kept to 15 C steps.
- No mismatch run. The ΔVbe pair, the PMOS mirror and the divider are sized for matching but the spread of vbg and of the tail current has not been simulated.
- No loop-gain analysis is kept in the project, so the loop margins rest on the testbench's load steps and start-up transient.
- The tail current follows rppd (229 uA at cold, 280 uA at fast). A tail current that is constant over the resistor corners would need an off-chip or trimmed reference.
