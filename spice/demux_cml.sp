.subckt demux_cml dp dn ckp ckn q0p q0n q1p q1n vcc vss vbn units=12
.param share={units/5}
.param tails={ceil(units/5)}

* Five latches share the tail current, so a latch carries a fraction of whole units. Its tail
* runs below unit density, and the emitter resistor is widened by the Vbe step that costs
* (26 mV per e-fold against the 114 mV unit drop) to keep the current at share x 0.25 mA.
.param wtail={1u*share/(1-0.2307*ln(share/tails))}
.param wload={1u*share}

* CLOCK COUPLING AND REBIAS
* The clock is AC-coupled and rebiased at 0.6 vcc, because the retimer's output level leaves
* the latch tails about 0.38 V at cold through each clock crossing.
XCckp ckp clkp cap_cmim w=14e-6 l=14e-6                 ; 300 fF, passes three quarters of the swing to the clock pairs
XCckn ckn clkn cap_cmim w=14e-6 l=14e-6
XRbiasp clkp ref vss rppd w=1e-6 l=7.5e-6               ; 2 kohm, corner near 200 MHz
XRbiasn clkn ref vss rppd w=1e-6 l=7.5e-6
XRreftop vcc ref vss rppd w=1e-6 l=15e-6                ; 4 kohm over 6 kohm, ref at 0.6 vcc
XRrefbot ref vss vss rppd w=1e-6 l=22.9e-6
XCref ref vss cap_cmim w=10e-6 l=10e-6                  ; 150 fF, keeps the clock common mode off ref

* EVEN PATH
XRla1p vcc a1p vss rppd w={wload} l=4.37u  ; 1.2 k at one unit, scaled by width for 0.3 V
XRla1n vcc a1n vss rppd w={wload} l=4.37u
XQda1a a1n dp a1s vss npn13G2 Nx=1              ; data pair, Nx=1 keeps the input load low
XQda1b a1p dn a1s vss npn13G2 Nx=1
XQha1a a1n a1p a1h vss npn13G2 Nx=1             ; hold pair, gain above 1 at 0.3 V swing
XQha1b a1p a1n a1h vss npn13G2 Nx=1
XQca1a a1s clkn a1t vss npn13G2 Nx=3             ; Nx=3 lowers Vbe 26 mV, so the tail keeps 0.4 V at cold through each clock crossing
XQca1b a1h clkp a1t vss npn13G2 Nx=3
XQta1 a1t vbn a1e vss npn13G2 Nx=1 m={tails}    ; whole devices, current set by the resistor
XRta1 a1e vss vss rppd w={wtail} l=1.5u

XRla2p vcc q0p vss rppd w={wload} l=4.37u
XRla2n vcc q0n vss rppd w={wload} l=4.37u
XQda2a q0n a1p a2s vss npn13G2 Nx=1
XQda2b q0p a1n a2s vss npn13G2 Nx=1
XQha2a q0n q0p a2h vss npn13G2 Nx=1
XQha2b q0p q0n a2h vss npn13G2 Nx=1
XQca2a a2s clkp a2t vss npn13G2 Nx=3
XQca2b a2h clkn a2t vss npn13G2 Nx=3
XQta2 a2t vbn a2e vss npn13G2 Nx=1 m={tails}
XRta2 a2e vss vss rppd w={wtail} l=1.5u

* ODD PATH
* Every latch below is sized as a1.
XRlb1p vcc b1p vss rppd w={wload} l=4.37u
XRlb1n vcc b1n vss rppd w={wload} l=4.37u
XQdb1a b1n dp b1s vss npn13G2 Nx=1
XQdb1b b1p dn b1s vss npn13G2 Nx=1
XQhb1a b1n b1p b1h vss npn13G2 Nx=1
XQhb1b b1p b1n b1h vss npn13G2 Nx=1
XQcb1a b1s clkp b1t vss npn13G2 Nx=3
XQcb1b b1h clkn b1t vss npn13G2 Nx=3
XQtb1 b1t vbn b1e vss npn13G2 Nx=1 m={tails}
XRtb1 b1e vss vss rppd w={wtail} l=1.5u

XRlb2p vcc b2p vss rppd w={wload} l=4.37u
XRlb2n vcc b2n vss rppd w={wload} l=4.37u
XQdb2a b2n b1p b2s vss npn13G2 Nx=1
XQdb2b b2p b1n b2s vss npn13G2 Nx=1
XQhb2a b2n b2p b2h vss npn13G2 Nx=1
XQhb2b b2p b2n b2h vss npn13G2 Nx=1
XQcb2a b2s clkn b2t vss npn13G2 Nx=3
XQcb2b b2h clkp b2t vss npn13G2 Nx=3
XQtb2 b2t vbn b2e vss npn13G2 Nx=1 m={tails}
XRtb2 b2e vss vss rppd w={wtail} l=1.5u

XRlb3p vcc q1p vss rppd w={wload} l=4.37u
XRlb3n vcc q1n vss rppd w={wload} l=4.37u
XQdb3a q1n b2p b3s vss npn13G2 Nx=1
XQdb3b q1p b2n b3s vss npn13G2 Nx=1
XQhb3a q1n q1p b3h vss npn13G2 Nx=1
XQhb3b q1p q1n b3h vss npn13G2 Nx=1
XQcb3a b3s clkp b3t vss npn13G2 Nx=3
XQcb3b b3h clkn b3t vss npn13G2 Nx=3
XQtb3 b3t vbn b3e vss npn13G2 Nx=1 m={tails}
XRtb3 b3e vss vss rppd w={wtail} l=1.5u

* WIRE LOADS
Cwdp dp vss 2f                                  ; 20 um to two latches
Cwdn dn vss 2f                                  ; 20 um to two latches
Cwckp clkp vss 8f                               ; bottom plate and 40 um to five clock pairs
Cwckn clkn vss 8f                               ; bottom plate and 40 um to five clock pairs
Cwa1p a1p vss 2f                                ; 20 um
Cwa1n a1n vss 2f                                ; 20 um
Cwb1p b1p vss 2f                                ; 20 um
Cwb1n b1n vss 2f                                ; 20 um
Cwb2p b2p vss 2f                                ; 20 um
Cwb2n b2n vss 2f                                ; 20 um
.ends demux_cml
