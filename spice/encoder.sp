.subckt encoder t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n b0p b0n b1p b1n b2p b2n vcc vss vbn

* A lower-pair device whose collector would go straight to a load is given a cascode
* with its base on vcc. Without it the device sees two Vbe plus the swing, 1.7 V at fast.

* LEVEL SHIFT
XQf3p vcc t3p t3sp vss npn13G2 Nx=1             ; 0.15 mA, Nx=1 keeps the base load small
XQf3n vcc t3n t3sn vss npn13G2 Nx=1
XRf3p t3sp vss vss rppd w=0.5u l=20u            ; 10.3 k pulldown, about 0.15 mA at typical
XRf3n t3sn vss vss rppd w=0.5u l=20u            ; resistor, not a unit tail, so no device sees over 1.6 V at fast
XQf4p vcc t4p t4sp vss npn13G2 Nx=1             ; drives two lower pairs (b1, b2)
XQf4n vcc t4n t4sn vss npn13G2 Nx=1
XRf4p t4sp vss vss rppd w=0.5u l=20u
XRf4n t4sn vss vss rppd w=0.5u l=20u
XQf6p vcc t6p t6sp vss npn13G2 Nx=1
XQf6n vcc t6n t6sn vss npn13G2 Nx=1
XRf6p t6sp vss vss rppd w=0.5u l=20u
XRf6n t6sn vss vss rppd w=0.5u l=20u
XQf7p vcc t7p t7sp vss npn13G2 Nx=1
XQf7n vcc t7n t7sn vss npn13G2 Nx=1
XRf7p t7sp vss vss rppd w=0.5u l=20u
XRf7n t7sn vss vss rppd w=0.5u l=20u

* G1 = T2 AND NOT T6
XRg1p vcc g1p vss rppd w=1u l=2.06u             ; 600 ohm, 0.5 mA gives 0.3 V
XRg1n vcc g1n vss rppd w=1u l=2.06u
XQg1k g1p vcc g1k vss npn13G2 Nx=1              ; cascode, holds the lower device under 1 V
XQg1a g1k t6sp g1t vss npn13G2 Nx=1             ; lower pair, 0.5 mA switched
XQg1b g1u t6sn g1t vss npn13G2 Nx=1
XQg1c g1n t2p g1u vss npn13G2 Nx=1              ; upper pair
XQg1d g1p t2n g1u vss npn13G2 Nx=1
XQg1t1 g1t vbn g1e1 vss npn13G2 Nx=1            ; two tail units, 0.5 mA
XRg1t1 g1e1 vss vss rppd w=1u l=1.5u
XQg1t2 g1t vbn g1e2 vss npn13G2 Nx=1
XRg1t2 g1e2 vss vss rppd w=1u l=1.5u

* A = T1 AND NOT T3
XRap vcc ap vss rppd w=1u l=2.06u               ; 600 ohm
XRan vcc an vss rppd w=1u l=2.06u
XQak ap vcc ak vss npn13G2 Nx=1                 ; cascode
XQaa ak t3sp at vss npn13G2 Nx=1
XQab au t3sn at vss npn13G2 Nx=1
XQac an t1p au vss npn13G2 Nx=1
XQad ap t1n au vss npn13G2 Nx=1
XQat1 at vbn ae1 vss npn13G2 Nx=1               ; two tail units
XRat1 ae1 vss vss rppd w=1u l=1.5u
XQat2 at vbn ae2 vss npn13G2 Nx=1
XRat2 ae2 vss vss rppd w=1u l=1.5u

* C = T5 AND NOT T7
XRcp vcc cp vss rppd w=1u l=2.06u               ; 600 ohm
XRcn vcc cn vss rppd w=1u l=2.06u
XQck cp vcc ck vss npn13G2 Nx=1                 ; cascode
XQca ck t7sp ct vss npn13G2 Nx=1
XQcb cu t7sn ct vss npn13G2 Nx=1
XQcc cn t5p cu vss npn13G2 Nx=1
XQcd cp t5n cu vss npn13G2 Nx=1
XQct1 ct vbn ce1 vss npn13G2 Nx=1               ; two tail units
XRct1 ce1 vss vss rppd w=1u l=1.5u
XQct2 ct vbn ce2 vss npn13G2 Nx=1
XRct2 ce2 vss vss rppd w=1u l=1.5u
XQfcp vcc cp csp vss npn13G2 Nx=1               ; follower into the OR gate lower pair
XQfcn vcc cn csn vss npn13G2 Nx=1
XRfcp csp vss vss rppd w=0.5u l=20u
XRfcn csn vss vss rppd w=0.5u l=20u

* G0 = A OR C
XRg0p vcc g0p vss rppd w=1u l=2.06u             ; 600 ohm
XRg0n vcc g0n vss rppd w=1u l=2.06u
XQg0k g0n vcc g0k vss npn13G2 Nx=1              ; cascode
XQg0a g0k csp g0t vss npn13G2 Nx=1              ; C high forces G0 high
XQg0b g0u csn g0t vss npn13G2 Nx=1
XQg0c g0n ap g0u vss npn13G2 Nx=1
XQg0d g0p an g0u vss npn13G2 Nx=1
XQg0t1 g0t vbn g0e1 vss npn13G2 Nx=1            ; two tail units
XRg0t1 g0e1 vss vss rppd w=1u l=1.5u
XQg0t2 g0t vbn g0e2 vss npn13G2 Nx=1
XRg0t2 g0e2 vss vss rppd w=1u l=1.5u
XQfgp vcc g0p g0sp vss npn13G2 Nx=1             ; follower into the B0 lower pair
XQfgn vcc g0n g0sn vss npn13G2 Nx=1
XRfgp g0sp vss vss rppd w=0.5u l=20u
XRfgn g0sn vss vss rppd w=0.5u l=20u

* B1 = T4 XOR G1
XRb1p vcc b1p vss rppd w=1u l=1.29u             ; 400 ohm, 0.75 mA gives 0.3 V into the output route
XRb1n vcc b1n vss rppd w=1u l=1.29u
XQb1a b1u t4sp b1t vss npn13G2 Nx=1             ; T4 high inverts G1
XQb1b b1v t4sn b1t vss npn13G2 Nx=1
XQb1c b1p g1p b1u vss npn13G2 Nx=1
XQb1d b1n g1n b1u vss npn13G2 Nx=1
XQb1e b1n g1p b1v vss npn13G2 Nx=1
XQb1f b1p g1n b1v vss npn13G2 Nx=1
XQb1t1 b1t vbn b1e1 vss npn13G2 Nx=1            ; three tail units on the longest paths
XRb1t1 b1e1 vss vss rppd w=1u l=1.5u
XQb1t2 b1t vbn b1e2 vss npn13G2 Nx=1
XRb1t2 b1e2 vss vss rppd w=1u l=1.5u
XQb1t3 b1t vbn b1e3 vss npn13G2 Nx=1
XRb1t3 b1e3 vss vss rppd w=1u l=1.5u

* B0 = B1 XOR G0
XRb0p vcc b0p vss rppd w=1u l=1.29u             ; 400 ohm, 0.75 mA gives 0.3 V into the output route
XRb0n vcc b0n vss rppd w=1u l=1.29u
XQb0a b0u g0sp b0t vss npn13G2 Nx=1
XQb0b b0v g0sn b0t vss npn13G2 Nx=1
XQb0c b0p b1p b0u vss npn13G2 Nx=1
XQb0d b0n b1n b0u vss npn13G2 Nx=1
XQb0e b0n b1p b0v vss npn13G2 Nx=1
XQb0f b0p b1n b0v vss npn13G2 Nx=1
XQb0t1 b0t vbn b0e1 vss npn13G2 Nx=1            ; three tail units on the longest paths
XRb0t1 b0e1 vss vss rppd w=1u l=1.5u
XQb0t2 b0t vbn b0e2 vss npn13G2 Nx=1
XRb0t2 b0e2 vss vss rppd w=1u l=1.5u
XQb0t3 b0t vbn b0e3 vss npn13G2 Nx=1
XRb0t3 b0e3 vss vss rppd w=1u l=1.5u

* B2 = T4
XRb2p vcc b2p vss rppd w=1u l=2.06u             ; 600 ohm
XRb2n vcc b2n vss rppd w=1u l=2.06u
XQb2c b2n vcc b2kn vss npn13G2 Nx=1             ; cascodes on both sides
XQb2d b2p vcc b2kp vss npn13G2 Nx=1
XQb2a b2kn t4sp b2t vss npn13G2 Nx=1            ; single level on the shifted T4
XQb2b b2kp t4sn b2t vss npn13G2 Nx=1
XQb2t1 b2t vbn b2e1 vss npn13G2 Nx=1            ; two tail units
XRb2t1 b2e1 vss vss rppd w=1u l=1.5u
XQb2t2 b2t vbn b2e2 vss npn13G2 Nx=1
XRb2t2 b2e2 vss vss rppd w=1u l=1.5u

* WIRE LOADS
* route estimated at 0.1 fF/um
Cwt3sp t3sp vss 2f                              ; 20 um
Cwt3sn t3sn vss 2f                              ; 20 um
Cwt4sp t4sp vss 2f                              ; 20 um
Cwt4sn t4sn vss 2f                              ; 20 um
Cwt6sp t6sp vss 2f                              ; 20 um
Cwt6sn t6sn vss 2f                              ; 20 um
Cwt7sp t7sp vss 2f                              ; 20 um
Cwt7sn t7sn vss 2f                              ; 20 um
Cwg1p g1p vss 2f                                ; 20 um
Cwg1n g1n vss 2f                                ; 20 um
Cwap ap vss 2f                                  ; 20 um
Cwan an vss 2f                                  ; 20 um
Cwcp cp vss 2f                                  ; 20 um
Cwcn cn vss 2f                                  ; 20 um
Cwcsp csp vss 2f                                ; 20 um
Cwcsn csn vss 2f                                ; 20 um
Cwg0p g0p vss 2f                                ; 20 um
Cwg0n g0n vss 2f                                ; 20 um
Cwg0sp g0sp vss 2f                              ; 20 um
Cwg0sn g0sn vss 2f                              ; 20 um
Cwb1p b1p vss 2f                                ; 20 um
Cwb1n b1n vss 2f                                ; 20 um
.ends encoder
