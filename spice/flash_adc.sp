.subckt flash_adc inp inn ckp ckn vbg b0p b0n b1p b1n b2p b2n vcc vss vbn

* LADDERS
* Tap j sits (j - 3) x 25 mV below the follower on tap 3. The same 1.5 mA is sourced at
* the top and sunk at the bottom, so the follower carries only the difference. Every rsil
* in the ADC is the same 100 ohm unit (w=1u l=13.1u), because the kit's corners move the
* sheet resistance and not the contacts, and only equal units keep their ratio.
XRlp0 tp0 tp1 vss rsil w=1e-6 l=13.1e-6 m=6   ; six 100 ohm units, 25 mV at 1.5 mA
XRlp1 tp1 tp2 vss rsil w=1e-6 l=13.1e-6 m=6
XRlp2 tp2 inp vss rsil w=1e-6 l=13.1e-6 m=6
XRlp3 inp tp4 vss rsil w=1e-6 l=13.1e-6 m=6
XRlp4 tp4 tp5 vss rsil w=1e-6 l=13.1e-6 m=6
XRlp5 tp5 tp6 vss rsil w=1e-6 l=13.1e-6 m=6
XRln0 tn0 tn1 vss rsil w=1e-6 l=13.1e-6 m=6   ; six 100 ohm units, 25 mV at 1.5 mA
XRln1 tn1 tn2 vss rsil w=1e-6 l=13.1e-6 m=6
XRln2 tn2 inn vss rsil w=1e-6 l=13.1e-6 m=6
XRln3 inn tn4 vss rsil w=1e-6 l=13.1e-6 m=6
XRln4 tn4 tn5 vss rsil w=1e-6 l=13.1e-6 m=6
XRln5 tn5 tn6 vss rsil w=1e-6 l=13.1e-6 m=6

* LADDER CURRENT REFERENCE
* The loop holds rf at vbg, so Iref = vbg / Rref. Rref is rsil like the segments, and every
* ladder current is six times Iref, so a tap step is 6 x vbg x Rseg / Rref at every corner.
XRref1 rf rr1 vss rsil w=1e-6 l=13.1e-6   ; 48 units in series, 4.8 k, 0.25 mA at 1.2 V
XRref2 rr1 rr2 vss rsil w=1e-6 l=13.1e-6
XRref3 rr2 rr3 vss rsil w=1e-6 l=13.1e-6
XRref4 rr3 rr4 vss rsil w=1e-6 l=13.1e-6
XRref5 rr4 rr5 vss rsil w=1e-6 l=13.1e-6
XRref6 rr5 rr6 vss rsil w=1e-6 l=13.1e-6
XRref7 rr6 rr7 vss rsil w=1e-6 l=13.1e-6
XRref8 rr7 rr8 vss rsil w=1e-6 l=13.1e-6
XRref9 rr8 rr9 vss rsil w=1e-6 l=13.1e-6
XRref10 rr9 rr10 vss rsil w=1e-6 l=13.1e-6
XRref11 rr10 rr11 vss rsil w=1e-6 l=13.1e-6
XRref12 rr11 rr12 vss rsil w=1e-6 l=13.1e-6
XRref13 rr12 rr13 vss rsil w=1e-6 l=13.1e-6
XRref14 rr13 rr14 vss rsil w=1e-6 l=13.1e-6
XRref15 rr14 rr15 vss rsil w=1e-6 l=13.1e-6
XRref16 rr15 rr16 vss rsil w=1e-6 l=13.1e-6
XRref17 rr16 rr17 vss rsil w=1e-6 l=13.1e-6
XRref18 rr17 rr18 vss rsil w=1e-6 l=13.1e-6
XRref19 rr18 rr19 vss rsil w=1e-6 l=13.1e-6
XRref20 rr19 rr20 vss rsil w=1e-6 l=13.1e-6
XRref21 rr20 rr21 vss rsil w=1e-6 l=13.1e-6
XRref22 rr21 rr22 vss rsil w=1e-6 l=13.1e-6
XRref23 rr22 rr23 vss rsil w=1e-6 l=13.1e-6
XRref24 rr23 rr24 vss rsil w=1e-6 l=13.1e-6
XRref25 rr24 rr25 vss rsil w=1e-6 l=13.1e-6
XRref26 rr25 rr26 vss rsil w=1e-6 l=13.1e-6
XRref27 rr26 rr27 vss rsil w=1e-6 l=13.1e-6
XRref28 rr27 rr28 vss rsil w=1e-6 l=13.1e-6
XRref29 rr28 rr29 vss rsil w=1e-6 l=13.1e-6
XRref30 rr29 rr30 vss rsil w=1e-6 l=13.1e-6
XRref31 rr30 rr31 vss rsil w=1e-6 l=13.1e-6
XRref32 rr31 rr32 vss rsil w=1e-6 l=13.1e-6
XRref33 rr32 rr33 vss rsil w=1e-6 l=13.1e-6
XRref34 rr33 rr34 vss rsil w=1e-6 l=13.1e-6
XRref35 rr34 rr35 vss rsil w=1e-6 l=13.1e-6
XRref36 rr35 rr36 vss rsil w=1e-6 l=13.1e-6
XRref37 rr36 rr37 vss rsil w=1e-6 l=13.1e-6
XRref38 rr37 rr38 vss rsil w=1e-6 l=13.1e-6
XRref39 rr38 rr39 vss rsil w=1e-6 l=13.1e-6
XRref40 rr39 rr40 vss rsil w=1e-6 l=13.1e-6
XRref41 rr40 rr41 vss rsil w=1e-6 l=13.1e-6
XRref42 rr41 rr42 vss rsil w=1e-6 l=13.1e-6
XRref43 rr42 rr43 vss rsil w=1e-6 l=13.1e-6
XRref44 rr43 rr44 vss rsil w=1e-6 l=13.1e-6
XRref45 rr44 rr45 vss rsil w=1e-6 l=13.1e-6
XRref46 rr45 rr46 vss rsil w=1e-6 l=13.1e-6
XRref47 rr46 rr47 vss rsil w=1e-6 l=13.1e-6
XRref48 rr47 vss vss rsil w=1e-6 l=13.1e-6
XRd md rf vss rppd w=1e-6 l=9.17e-6        ; 2.44 k, brings the Vsd of Mref near the ladder sources'
XMref md pg vcc vcc sg13_hv_pmos w=40e-6 l=0.5e-6 ng=4 as=1.36e-11 ad=1.36e-11 ps=42.7e-6 pd=42.7e-6   ; 0.25 mA, W/L of 80 keeps pg near 1.44 V

* ERROR AMPLIFIER
XQea1 pg vbg ae vss npn13G2 Nx=1           ; four units a side, 1.8 mV sigma at low current
XQea2 pg vbg ae vss npn13G2 Nx=1
XQea3 pg vbg ae vss npn13G2 Nx=1
XQea4 pg vbg ae vss npn13G2 Nx=1
XQeb1 ad rf ae vss npn13G2 Nx=1
XQeb2 ad rf ae vss npn13G2 Nx=1
XQeb3 ad rf ae vss npn13G2 Nx=1
XQeb4 ad rf ae vss npn13G2 Nx=1
XRea ae vss vss rppd w=1e-6 l=73e-6        ; 19 k, 20 uA from 0.38 V, common mode fixed at vbg
XMea ad ad vcc vcc sg13_hv_pmos w=4e-6 l=2e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=4.7e-6 pd=4.7e-6
XMeb pg ad vcc vcc sg13_hv_pmos w=4e-6 l=2e-6 ng=1 as=1.36e-12 ad=1.36e-12 ps=4.7e-6 pd=4.7e-6

* The mirror pole at ad sits near 160 MHz, so pg carries enough capacitance to bring the
* loop's unity gain near 100 MHz.
XCc pg vcc cap_cmim w=52e-6 l=52e-6        ; 4 pF

* TOP SOURCES
XMtp sp0 pg vcc vcc sg13_hv_pmos w=240e-6 l=0.5e-6 ng=24 as=8.16e-11 ad=8.16e-11 ps=256e-6 pd=256e-6   ; six times Mref, 1.5 mA
XMtn sn0 pg vcc vcc sg13_hv_pmos w=240e-6 l=0.5e-6 ng=24 as=8.16e-11 ad=8.16e-11 ps=256e-6 pd=256e-6
* The drain capacitance on tap 0 alone would make the outer comparators sample late.
* A resistor hides most of it and leaves about 0.56 V of Vsd at the extremes. The short
* channel keeps that capacitance small, so the drain recharges within one sample after a
* full-scale step.
XRip sp0 tp0 vss rppd w=4e-6 l=2.2e-6       ; 160 ohm, 0.24 V at 1.5 mA
XRin sn0 tn0 vss rppd w=4e-6 l=2.2e-6

* BOTTOM SINKS
* A copy of Iref sets a diode-connected unit, and six matched units under each ladder
* repeat it. Their base currents take about 1% from the reference.
XMb mb pg vcc vcc sg13_hv_pmos w=40e-6 l=0.5e-6 ng=4 as=1.36e-11 ad=1.36e-11 ps=42.7e-6 pd=42.7e-6   ; copy of Iref
XRdb mb sb vss rppd w=1e-6 l=13.27e-6      ; 3.5 k, Vsd near the ladder sources'
XQd sb sb sde vss npn13G2 Nx=1
XRde sde vss vss rppd w=1e-6 l=1.5e-6
XQsp1 tp6 sb sep1 vss npn13G2 Nx=1   ; six units, 1.5 mA
XRsp1 sep1 vss vss rppd w=1e-6 l=1.5e-6
XQsp2 tp6 sb sep2 vss npn13G2 Nx=1
XRsp2 sep2 vss vss rppd w=1e-6 l=1.5e-6
XQsp3 tp6 sb sep3 vss npn13G2 Nx=1
XRsp3 sep3 vss vss rppd w=1e-6 l=1.5e-6
XQsp4 tp6 sb sep4 vss npn13G2 Nx=1
XRsp4 sep4 vss vss rppd w=1e-6 l=1.5e-6
XQsp5 tp6 sb sep5 vss npn13G2 Nx=1
XRsp5 sep5 vss vss rppd w=1e-6 l=1.5e-6
XQsp6 tp6 sb sep6 vss npn13G2 Nx=1
XRsp6 sep6 vss vss rppd w=1e-6 l=1.5e-6
XQsn1 tn6 sb sen1 vss npn13G2 Nx=1   ; six units, 1.5 mA
XRsn1 sen1 vss vss rppd w=1e-6 l=1.5e-6
XQsn2 tn6 sb sen2 vss npn13G2 Nx=1
XRsn2 sen2 vss vss rppd w=1e-6 l=1.5e-6
XQsn3 tn6 sb sen3 vss npn13G2 Nx=1
XRsn3 sen3 vss vss rppd w=1e-6 l=1.5e-6
XQsn4 tn6 sb sen4 vss npn13G2 Nx=1
XRsn4 sen4 vss vss rppd w=1e-6 l=1.5e-6
XQsn5 tn6 sb sen5 vss npn13G2 Nx=1
XRsn5 sen5 vss vss rppd w=1e-6 l=1.5e-6
XQsn6 tn6 sb sen6 vss npn13G2 Nx=1
XRsn6 sen6 vss vss rppd w=1e-6 l=1.5e-6

* CLOCK INPUT
* The spine is AC-coupled and re-biased near 0.6 vcc, because the clock driver's own level
* leaves the latch tails about 0.34 V at cold. The divider is stiff enough that the clock
* pairs' base current moves the spine by only a few tens of millivolts.
XCckp ckp sckp cap_cmim w=36.5e-6 l=36.5e-6    ; 2 pF, passes 95% of the swing to the spine
XCckn ckn sckn cap_cmim w=36.5e-6 l=36.5e-6
Cwckp ckp vss 20f                              ; bottom plate
Cwckn ckn vss 20f
XRbp sckp ckref vss rppd w=2e-6 l=3.5e-6       ; 500 ohm, corner near 160 MHz
XRbn sckn ckref vss rppd w=2e-6 l=3.5e-6
XRrt vcc ckref vss rppd w=1e-6 l=5.85e-6       ; 1.6 k over 2.6 k
XRrb ckref vss vss rppd w=1e-6 l=9.7e-6
XCref ckref vcc cap_cmim w=26e-6 l=26e-6       ; 1 pF, holds ckref to vcc at the clock rate
Cwsp sckp vss 20f                              ; 300 um spine along seven comparators
Cwsn sckn vss 20f

* TAP DELAY EQUALISERS
* Each comparator input reaches its tap through rsil chosen so that every input sees the
* Elmore delay of an outer tap (6 R C at 25 mV segments). Without them the outer
* comparators sample 7 ps after the centre one.
XRep1 tp1 cp1 vss rsil w=1e-6 l=13.1e-6 m=6   ; 16.7 ohm, one segment
XRep2 tp2 cp2 vss rsil w=1e-6 l=13.1e-6 m=2   ; 50 ohm, three segments
XRep3 inp cp3 vss rsil w=1e-6 l=13.1e-6   ; 100 ohm, six segments
XRep4 tp4 cp4 vss rsil w=1e-6 l=13.1e-6 m=2   ; 50 ohm, three segments
XRep5 tp5 cp5 vss rsil w=1e-6 l=13.1e-6 m=6   ; 16.7 ohm, one segment
XRen1 tn1 cn1 vss rsil w=1e-6 l=13.1e-6 m=6   ; 16.7 ohm, one segment
XRen2 tn2 cn2 vss rsil w=1e-6 l=13.1e-6 m=2   ; 50 ohm, three segments
XRen3 inn cn3 vss rsil w=1e-6 l=13.1e-6   ; 100 ohm, six segments
XRen4 tn4 cn4 vss rsil w=1e-6 l=13.1e-6 m=2   ; 50 ohm, three segments
XRen5 tn5 cn5 vss rsil w=1e-6 l=13.1e-6 m=6   ; 16.7 ohm, one segment

* COMPARATORS
* Comparator k compares p-tap 3+k with n-tap 3-k and drives thermometer bit k+4.
Xc1 tp0 tn6 sckp sckn th1p th1n vcc vss vbn comparator
Xc2 cp1 cn5 sckp sckn th2p th2n vcc vss vbn comparator
Xc3 cp2 cn4 sckp sckn th3p th3n vcc vss vbn comparator
Xc4 cp3 cn3 sckp sckn th4p th4n vcc vss vbn comparator
Xc5 cp4 cn2 sckp sckn th5p th5n vcc vss vbn comparator
Xc6 cp5 cn1 sckp sckn th6p th6n vcc vss vbn comparator
Xc7 tp6 tn0 sckp sckn th7p th7n vcc vss vbn comparator

* ENCODER
Xenc th1p th1n th2p th2n th3p th3n th4p th4n th5p th5n th6p th6n th7p th7n b0p b0n b1p b1n b2p b2n vcc vss vbn encoder

* WIRING
Cwt1p th1p vss 8f   ; 80 um comparator to encoder
Cwt1n th1n vss 8f
Cwt2p th2p vss 8f   ; 80 um comparator to encoder
Cwt2n th2n vss 8f
Cwt3p th3p vss 8f   ; 80 um comparator to encoder
Cwt3n th3n vss 8f
Cwt4p th4p vss 8f   ; 80 um comparator to encoder
Cwt4n th4n vss 8f
Cwt5p th5p vss 8f   ; 80 um comparator to encoder
Cwt5n th5n vss 8f
Cwt6p th6p vss 8f   ; 80 um comparator to encoder
Cwt6n th6n vss 8f
Cwt7p th7p vss 8f   ; 80 um comparator to encoder
Cwt7n th7n vss 8f
.ends flash_adc
