* One switching pair with its own tail unit. The a side steers into qn, so a high a pulls
* the gate output high. A series resistor drops 0.3 V so that the tail stays under 1.6 V
* Vce at fast with its pair on the upper level.
.subckt encoder_pair ap an qp qn vcc vss vbn
XQa qn ap e vss npn13G2 Nx=1                    ; 0.25 mA, Nx=1 keeps each input's load low
XQb qp an e vss npn13G2 Nx=1
XRs e t vss rppd w=1u l=4.37u                   ; 1.2 k, 0.3 V at 0.25 mA
XQt t vbn te vss npn13G2 Nx=1                   ; tail unit
XRt te vss vss rppd w=1u l=1.5u
.ends encoder_pair

* A constant unit of a summing gate, a single device with its base on vcc.
.subckt encoder_unit q vcc vss vbn
XQa q vcc e vss npn13G2 Nx=1                    ; 0.25 mA, the same device as a pair half
XRs e t vss rppd w=1u l=4.37u                   ; 1.2 k, as in the pairs
XQt t vbn te vss npn13G2 Nx=1
XRt te vss vss rppd w=1u l=1.5u
.ends encoder_unit

* Series-gated latch. It tracks while ckp is high and holds while it is low.
.subckt encoder_latch dp dn ckp ckn qp qn vcc vss vbn
XRp vcc qp vss rppd w=2u l=2u                   ; 300 ohm, 0.3 V at 1 mA
XRn vcc qn vss rppd w=2u l=2u
XQda qn dp s vss npn13G2 Nx=1                   ; data pair, 1 mA stays near peak fT for Nx=1
XQdb qp dn s vss npn13G2 Nx=1
XQha qn qp h vss npn13G2 Nx=1                   ; hold pair sized as the data pair
XQhb qp qn h vss npn13G2 Nx=1
XQca s ckp t vss npn13G2 Nx=1                   ; clock pair
XQcb h ckn t vss npn13G2 Nx=1
XQt1 t vbn te1 vss npn13G2 Nx=1                 ; four tail units, 1 mA
XRt1 te1 vss vss rppd w=1u l=1.5u
XQt2 t vbn te2 vss npn13G2 Nx=1
XRt2 te2 vss vss rppd w=1u l=1.5u
XQt3 t vbn te3 vss npn13G2 Nx=1
XRt3 te3 vss vss rppd w=1u l=1.5u
XQt4 t vbn te4 vss npn13G2 Nx=1
XRt4 te4 vss vss rppd w=1u l=1.5u
Cwqp qp vss 4.5f                                ; 30 um to the next latch
Cwqn qn vss 4.5f                                ; 30 um to the next latch
.ends encoder_latch

.subckt encoder t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n ckp ckn b0p b0n b1p b1n b2p b2n vcc vss vbn

* BUBBLE CORRECTION
* Each corrected bit ck is the majority of t(k-1), tk and t(k+1), with t0 high and t8 low.
* The three pairs sum their currents into one pair of loads, so the output is 0.125 V
* differential when one input disagrees and 0.375 V when none does. The flip-flops need
* only the sign.
XRc1p vcc c1p vss rppd w=1u l=1.67u             ; 500 ohm, 0.125 V a unit
XRc1n vcc c1n vss rppd w=1u l=1.67u
Xc1a t1p t1n c1p c1n vcc vss vbn encoder_pair
Xc1b t2p t2n c1p c1n vcc vss vbn encoder_pair
Xc1k c1n vcc vss vbn encoder_unit               ; t0 is high

XRc2p vcc c2p vss rppd w=1u l=1.67u
XRc2n vcc c2n vss rppd w=1u l=1.67u
Xc2a t1p t1n c2p c2n vcc vss vbn encoder_pair
Xc2b t2p t2n c2p c2n vcc vss vbn encoder_pair
Xc2c t3p t3n c2p c2n vcc vss vbn encoder_pair

XRc3p vcc c3p vss rppd w=1u l=1.67u
XRc3n vcc c3n vss rppd w=1u l=1.67u
Xc3a t2p t2n c3p c3n vcc vss vbn encoder_pair
Xc3b t3p t3n c3p c3n vcc vss vbn encoder_pair
Xc3c t4p t4n c3p c3n vcc vss vbn encoder_pair

XRc4p vcc c4p vss rppd w=1u l=1.67u
XRc4n vcc c4n vss rppd w=1u l=1.67u
Xc4a t3p t3n c4p c4n vcc vss vbn encoder_pair
Xc4b t4p t4n c4p c4n vcc vss vbn encoder_pair
Xc4c t5p t5n c4p c4n vcc vss vbn encoder_pair

XRc5p vcc c5p vss rppd w=1u l=1.67u
XRc5n vcc c5n vss rppd w=1u l=1.67u
Xc5a t4p t4n c5p c5n vcc vss vbn encoder_pair
Xc5b t5p t5n c5p c5n vcc vss vbn encoder_pair
Xc5c t6p t6n c5p c5n vcc vss vbn encoder_pair

XRc6p vcc c6p vss rppd w=1u l=1.67u
XRc6n vcc c6n vss rppd w=1u l=1.67u
Xc6a t5p t5n c6p c6n vcc vss vbn encoder_pair
Xc6b t6p t6n c6p c6n vcc vss vbn encoder_pair
Xc6c t7p t7n c6p c6n vcc vss vbn encoder_pair

XRc7p vcc c7p vss rppd w=1u l=1.67u
XRc7n vcc c7n vss rppd w=1u l=1.67u
Xc7a t6p t6n c7p c7n vcc vss vbn encoder_pair
Xc7b t7p t7n c7p c7n vcc vss vbn encoder_pair
Xc7k c7p vcc vss vbn encoder_unit               ; t8 is low

* GRAY CODE
* g2 is c4. g1 = c2 and not c6 is a three-input majority with one input held low.
* g0 = (c1 and not c3) or (c5 and not c7) counts c1, not c3, c5 and not c7 against a low
* fifth input. On a corrected code that count is 2 or 3, so g0 also sits 0.125 V apart
* and never at the full 0.625 V.
XRg1p vcc g1p vss rppd w=1u l=1.67u             ; 500 ohm
XRg1n vcc g1n vss rppd w=1u l=1.67u
Xg1a c2p c2n g1p g1n vcc vss vbn encoder_pair
Xg1b c6n c6p g1p g1n vcc vss vbn encoder_pair
Xg1k g1p vcc vss vbn encoder_unit

XRg0p vcc g0p vss rppd w=1u l=1.67u             ; 500 ohm
XRg0n vcc g0n vss rppd w=1u l=1.67u
Xg0a c1p c1n g0p g0n vcc vss vbn encoder_pair
Xg0b c3n c3p g0p g0n vcc vss vbn encoder_pair
Xg0c c5p c5n g0p g0n vcc vss vbn encoder_pair
Xg0d c7n c7p g0p g0n vcc vss vbn encoder_pair
Xg0k g0p vcc vss vbn encoder_unit

* CLOCK COUPLING AND REBIAS
* The branch clock is AC-coupled and rebiased at 0.64 vcc, just above the data pair
* emitters, so the latch tails keep 0.4 V at cold.
XCckp ckp kp cap_cmim w=18u l=18u               ; 490 fF, about six times twelve clock-pair bases
XCckn ckn kn cap_cmim w=18u l=18u
Cwkp kp vss 23.5f                               ; 4.3 fF bottom plate and 120 um of TopMetal1 along twelve latches
Cwkn kn vss 23.5f
XRbp kp kref vss rppd w=1u l=7.5u               ; 2 k, high-pass corner near 150 MHz
XRbn kn kref vss rppd w=1u l=7.5u
XRrt vcc kref vss rppd w=1u l=13.6u             ; 3.6 k over 6.4 k, kref at 0.64 vcc
XRrb kref vss vss rppd w=1u l=24.4u             ; 6.4 k, 0.25 mA in the divider
XCref kref vss cap_cmim w=10u l=10u             ; 150 fF, holds kref at the clock rate

* GRAY FLIP-FLOPS
* Both flip-flops take the edge on which the comparators update, one period after it for
* the first and two for the second. Each master tracks while the clock is low.
Xm1g2 c4p c4n kn kp f1g2mp f1g2mn vcc vss vbn encoder_latch
Xs1g2 f1g2mp f1g2mn kp kn f1g2p f1g2n vcc vss vbn encoder_latch
Xm2g2 f1g2p f1g2n kn kp f2g2mp f2g2mn vcc vss vbn encoder_latch
Xs2g2 f2g2mp f2g2mn kp kn g2p g2n vcc vss vbn encoder_latch
Xm1g1 g1p g1n kn kp f1g1mp f1g1mn vcc vss vbn encoder_latch
Xs1g1 f1g1mp f1g1mn kp kn f1g1p f1g1n vcc vss vbn encoder_latch
Xm2g1 f1g1p f1g1n kn kp f2g1mp f2g1mn vcc vss vbn encoder_latch
Xs2g1 f2g1mp f2g1mn kp kn q1p q1n vcc vss vbn encoder_latch
Xm1g0 g0p g0n kn kp f1g0mp f1g0mn vcc vss vbn encoder_latch
Xs1g0 f1g0mp f1g0mn kp kn f1g0p f1g0n vcc vss vbn encoder_latch
Xm2g0 f1g0p f1g0n kn kp f2g0mp f2g0mn vcc vss vbn encoder_latch
Xs2g0 f2g0mp f2g0mn kp kn q0p q0n vcc vss vbn encoder_latch

* LEVEL SHIFT
* The followers pull down through resistors, because a unit tail would see 1.7 V at fast.
XQf2p vcc g2p g2sp vss npn13G2 Nx=1             ; drives two lower pairs (b1, b2)
XQf2n vcc g2n g2sn vss npn13G2 Nx=1
XRf2p g2sp vss vss rppd w=0.5u l=20u            ; 10.3 k, about 0.15 mA at typical
XRf2n g2sn vss vss rppd w=0.5u l=20u
XQf0p vcc q0p g0sp vss npn13G2 Nx=1             ; drives the b0 lower pair
XQf0n vcc q0n g0sn vss npn13G2 Nx=1
XRf0p g0sp vss vss rppd w=0.5u l=20u
XRf0n g0sn vss vss rppd w=0.5u l=20u

* B1 = G2 XOR G1
XRb1p vcc b1p vss rppd w=1u l=1.29u             ; 400 ohm, 0.75 mA gives 0.3 V into the output route
XRb1n vcc b1n vss rppd w=1u l=1.29u
XQb1a b1u g2sp b1t vss npn13G2 Nx=1             ; g2 high inverts g1
XQb1b b1v g2sn b1t vss npn13G2 Nx=1
XQb1c b1p q1p b1u vss npn13G2 Nx=1
XQb1d b1n q1n b1u vss npn13G2 Nx=1
XQb1e b1n q1p b1v vss npn13G2 Nx=1
XQb1f b1p q1n b1v vss npn13G2 Nx=1
XQb1t1 b1t vbn b1e1 vss npn13G2 Nx=1            ; three tail units, 0.75 mA
XRb1t1 b1e1 vss vss rppd w=1u l=1.5u
XQb1t2 b1t vbn b1e2 vss npn13G2 Nx=1
XRb1t2 b1e2 vss vss rppd w=1u l=1.5u
XQb1t3 b1t vbn b1e3 vss npn13G2 Nx=1
XRb1t3 b1e3 vss vss rppd w=1u l=1.5u

* B0 = B1 XOR G0
XRb0p vcc b0p vss rppd w=1u l=1.29u             ; 400 ohm
XRb0n vcc b0n vss rppd w=1u l=1.29u
XQb0a b0u g0sp b0t vss npn13G2 Nx=1
XQb0b b0v g0sn b0t vss npn13G2 Nx=1
XQb0c b0p b1p b0u vss npn13G2 Nx=1
XQb0d b0n b1n b0u vss npn13G2 Nx=1
XQb0e b0n b1p b0v vss npn13G2 Nx=1
XQb0f b0p b1n b0v vss npn13G2 Nx=1
XQb0t1 b0t vbn b0e1 vss npn13G2 Nx=1            ; three tail units, 0.75 mA
XRb0t1 b0e1 vss vss rppd w=1u l=1.5u
XQb0t2 b0t vbn b0e2 vss npn13G2 Nx=1
XRb0t2 b0e2 vss vss rppd w=1u l=1.5u
XQb0t3 b0t vbn b0e3 vss npn13G2 Nx=1
XRb0t3 b0e3 vss vss rppd w=1u l=1.5u

* B2 = G2
XRb2p vcc b2p vss rppd w=1u l=1.29u             ; 400 ohm, matches b0 and b1
XRb2n vcc b2n vss rppd w=1u l=1.29u
XQb2c b2n vcc b2kn vss npn13G2 Nx=1             ; cascodes hold the pair under 1.6 V at fast
XQb2d b2p vcc b2kp vss npn13G2 Nx=1
XQb2a b2kn g2sp b2t vss npn13G2 Nx=1            ; single level on the shifted g2
XQb2b b2kp g2sn b2t vss npn13G2 Nx=1
XQb2t1 b2t vbn b2e1 vss npn13G2 Nx=1            ; three tail units, 0.75 mA
XRb2t1 b2e1 vss vss rppd w=1u l=1.5u
XQb2t2 b2t vbn b2e2 vss npn13G2 Nx=1
XRb2t2 b2e2 vss vss rppd w=1u l=1.5u
XQb2t3 b2t vbn b2e3 vss npn13G2 Nx=1
XRb2t3 b2e3 vss vss rppd w=1u l=1.5u

* WIRE LOADS
* b1 is an output, loaded with its route to the demultiplexer.
Cwc1p c1p vss 4.5f                              ; 30 um
Cwc1n c1n vss 4.5f                              ; 30 um
Cwc2p c2p vss 4.5f                              ; 30 um
Cwc2n c2n vss 4.5f                              ; 30 um
Cwc3p c3p vss 4.5f                              ; 30 um
Cwc3n c3n vss 4.5f                              ; 30 um
Cwc4p c4p vss 4.5f                              ; 30 um
Cwc4n c4n vss 4.5f                              ; 30 um
Cwc5p c5p vss 4.5f                              ; 30 um
Cwc5n c5n vss 4.5f                              ; 30 um
Cwc6p c6p vss 4.5f                              ; 30 um
Cwc6n c6n vss 4.5f                              ; 30 um
Cwc7p c7p vss 4.5f                              ; 30 um
Cwc7n c7n vss 4.5f                              ; 30 um
Cwg1p g1p vss 4.5f                              ; 30 um
Cwg1n g1n vss 4.5f                              ; 30 um
Cwg0p g0p vss 4.5f                              ; 30 um
Cwg0n g0n vss 4.5f                              ; 30 um
Cwg2sp g2sp vss 3f                              ; 20 um
Cwg2sn g2sn vss 3f                              ; 20 um
Cwg0sp g0sp vss 3f                              ; 20 um
Cwg0sn g0sn vss 3f                              ; 20 um
.ends encoder
