.subckt flash_adc inp inn ckp ckn ckep cken vbg b0p b0n b1p b1n b2p b2n vcc vss vbn

* LADDERS
* Tap j sits (j - 3) x 25 mV below the follower on tap 3. The same 1.5 mA is sourced at
* the top and sunk at the bottom, so the follower carries only the difference. Every rsil
* in the ADC is the same 100 ohm unit (w=1u l=13.1u), because the kit's corners move the
* sheet resistance and not the contacts, and only equal units keep their ratio.
* Taps t (above tap 0) and 7 (below tap 6) feed only the dummy preamps.
XRlpt tpt tp0 vss rsil w=1e-6 l=13.1e-6 m=6
XRlp0 tp0 tp1 vss rsil w=1e-6 l=13.1e-6 m=6   ; six 100 ohm units, 25 mV at 1.5 mA
XRlp1 tp1 tp2 vss rsil w=1e-6 l=13.1e-6 m=6
XRlp2 tp2 inp vss rsil w=1e-6 l=13.1e-6 m=6
XRlp3 inp tp4 vss rsil w=1e-6 l=13.1e-6 m=6
XRlp4 tp4 tp5 vss rsil w=1e-6 l=13.1e-6 m=6
XRlp5 tp5 tp6 vss rsil w=1e-6 l=13.1e-6 m=6
XRlp6 tp6 tp7 vss rsil w=1e-6 l=13.1e-6 m=6
XRlnt tnt tn0 vss rsil w=1e-6 l=13.1e-6 m=6
XRln0 tn0 tn1 vss rsil w=1e-6 l=13.1e-6 m=6   ; six 100 ohm units, 25 mV at 1.5 mA
XRln1 tn1 tn2 vss rsil w=1e-6 l=13.1e-6 m=6
XRln2 tn2 inn vss rsil w=1e-6 l=13.1e-6 m=6
XRln3 inn tn4 vss rsil w=1e-6 l=13.1e-6 m=6
XRln4 tn4 tn5 vss rsil w=1e-6 l=13.1e-6 m=6
XRln5 tn5 tn6 vss rsil w=1e-6 l=13.1e-6 m=6
XRln6 tn6 tn7 vss rsil w=1e-6 l=13.1e-6 m=6
* The centre taps inp and inn are loaded with the follower's route where the ADC is placed.
Cwtpt tpt vss 3f                               ; 20 um from the ladder to its preamp or equaliser
Cwtp0 tp0 vss 3f
Cwtp1 tp1 vss 3f
Cwtp2 tp2 vss 3f
Cwtp4 tp4 vss 3f
Cwtp5 tp5 vss 3f
Cwtp6 tp6 vss 3f
Cwtp7 tp7 vss 3f
Cwtnt tnt vss 3f
Cwtn0 tn0 vss 3f
Cwtn1 tn1 vss 3f
Cwtn2 tn2 vss 3f
Cwtn4 tn4 vss 3f
Cwtn5 tn5 vss 3f
Cwtn6 tn6 vss 3f
Cwtn7 tn7 vss 3f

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
* The drain capacitance on the top tap alone would make the outer comparators sample late.
* A resistor hides most of it and leaves about 0.56 V of Vsd at the extremes. The short
* channel keeps that capacitance small, so the drain recharges within one sample after a
* full-scale step.
XRip sp0 tpt vss rppd w=4e-6 l=2.2e-6       ; 160 ohm, 0.24 V at 1.5 mA
XRin sn0 tnt vss rppd w=4e-6 l=2.2e-6

* BOTTOM SINKS
* A copy of Iref sets a diode-connected unit, and six matched units under each ladder
* repeat it. Their base currents take about 1% from the reference.
XMb mb pg vcc vcc sg13_hv_pmos w=40e-6 l=0.5e-6 ng=4 as=1.36e-11 ad=1.36e-11 ps=42.7e-6 pd=42.7e-6   ; copy of Iref
XRdb mb sb vss rppd w=1e-6 l=13.27e-6      ; 3.5 k, Vsd near the ladder sources'
XQd sb sb sde vss npn13G2 Nx=1
XRde sde vss vss rppd w=1e-6 l=1.5e-6
XQsp1 tp7 sb sep1 vss npn13G2 Nx=1   ; six units, 1.5 mA
XRsp1 sep1 vss vss rppd w=1e-6 l=1.5e-6
XQsp2 tp7 sb sep2 vss npn13G2 Nx=1
XRsp2 sep2 vss vss rppd w=1e-6 l=1.5e-6
XQsp3 tp7 sb sep3 vss npn13G2 Nx=1
XRsp3 sep3 vss vss rppd w=1e-6 l=1.5e-6
XQsp4 tp7 sb sep4 vss npn13G2 Nx=1
XRsp4 sep4 vss vss rppd w=1e-6 l=1.5e-6
XQsp5 tp7 sb sep5 vss npn13G2 Nx=1
XRsp5 sep5 vss vss rppd w=1e-6 l=1.5e-6
XQsp6 tp7 sb sep6 vss npn13G2 Nx=1
XRsp6 sep6 vss vss rppd w=1e-6 l=1.5e-6
XQsn1 tn7 sb sen1 vss npn13G2 Nx=1   ; six units, 1.5 mA
XRsn1 sen1 vss vss rppd w=1e-6 l=1.5e-6
XQsn2 tn7 sb sen2 vss npn13G2 Nx=1
XRsn2 sen2 vss vss rppd w=1e-6 l=1.5e-6
XQsn3 tn7 sb sen3 vss npn13G2 Nx=1
XRsn3 sen3 vss vss rppd w=1e-6 l=1.5e-6
XQsn4 tn7 sb sen4 vss npn13G2 Nx=1
XRsn4 sen4 vss vss rppd w=1e-6 l=1.5e-6
XQsn5 tn7 sb sen5 vss npn13G2 Nx=1
XRsn5 sen5 vss vss rppd w=1e-6 l=1.5e-6
XQsn6 tn7 sb sen6 vss npn13G2 Nx=1
XRsn6 sen6 vss vss rppd w=1e-6 l=1.5e-6

* CLOCK INPUT
* The spine is AC-coupled and re-biased near 0.6 vcc, because the clock driver's own level
* leaves the latch tails about 0.34 V at cold. The divider is stiff enough that the clock
* pairs' base current moves the spine by only a few tens of millivolts.
XCckp ckp sckp cap_cmim w=36.5e-6 l=36.5e-6    ; 2 pF, ten times the spine load
XCckn ckn sckn cap_cmim w=36.5e-6 l=36.5e-6
XRbp sckp ckref vss rppd w=2e-6 l=3.5e-6       ; 500 ohm, corner near 160 MHz
XRbn sckn ckref vss rppd w=2e-6 l=3.5e-6
XRrt vcc ckref vss rppd w=1e-6 l=5.85e-6       ; 1.6 k over 2.6 k
XRrb ckref vss vss rppd w=1e-6 l=9.7e-6
XCref ckref vcc cap_cmim w=26e-6 l=26e-6       ; 1 pF, holds ckref to vcc at the clock rate
Cwsp sckp vss 48f                              ; 300 um of TopMetal1 along seven comparators
Cwsn sckn vss 48f

* TAP DELAY EQUALISERS
* Each comparator input reaches its tap through rsil chosen so that every input sees the
* Elmore delay of an outer tap. The dummy preamps load the end taps as much as a
* comparator does, so an outer tap sits at 9 R C and the centre tap needs 9 R.
XRep1a tp1 ep1 vss rsil w=1e-6 l=13.1e-6 m=6   ; 33 ohm, two segments
XRep1b ep1 cp1 vss rsil w=1e-6 l=13.1e-6 m=6
XRep2a tp2 ep2a vss rsil w=1e-6 l=13.1e-6 m=6  ; 83 ohm, five segments
XRep2b ep2a ep2b vss rsil w=1e-6 l=13.1e-6 m=6
XRep2c ep2b ep2c vss rsil w=1e-6 l=13.1e-6 m=6
XRep2d ep2c ep2d vss rsil w=1e-6 l=13.1e-6 m=6
XRep2e ep2d cp2 vss rsil w=1e-6 l=13.1e-6 m=6
XRep3a inp ep3a vss rsil w=1e-6 l=13.1e-6 m=2  ; 150 ohm, nine segments
XRep3b ep3a ep3b vss rsil w=1e-6 l=13.1e-6 m=2
XRep3c ep3b cp3 vss rsil w=1e-6 l=13.1e-6 m=2
XRep4a tp4 ep4a vss rsil w=1e-6 l=13.1e-6 m=6  ; 83 ohm, five segments
XRep4b ep4a ep4b vss rsil w=1e-6 l=13.1e-6 m=6
XRep4c ep4b ep4c vss rsil w=1e-6 l=13.1e-6 m=6
XRep4d ep4c ep4d vss rsil w=1e-6 l=13.1e-6 m=6
XRep4e ep4d cp4 vss rsil w=1e-6 l=13.1e-6 m=6
XRep5a tp5 ep5 vss rsil w=1e-6 l=13.1e-6 m=6   ; 33 ohm, two segments
XRep5b ep5 cp5 vss rsil w=1e-6 l=13.1e-6 m=6
XRen1a tn1 en1 vss rsil w=1e-6 l=13.1e-6 m=6   ; 33 ohm, two segments
XRen1b en1 cn1 vss rsil w=1e-6 l=13.1e-6 m=6
XRen2a tn2 en2a vss rsil w=1e-6 l=13.1e-6 m=6  ; 83 ohm, five segments
XRen2b en2a en2b vss rsil w=1e-6 l=13.1e-6 m=6
XRen2c en2b en2c vss rsil w=1e-6 l=13.1e-6 m=6
XRen2d en2c en2d vss rsil w=1e-6 l=13.1e-6 m=6
XRen2e en2d cn2 vss rsil w=1e-6 l=13.1e-6 m=6
XRen3a inn en3a vss rsil w=1e-6 l=13.1e-6 m=2  ; 150 ohm, nine segments
XRen3b en3a en3b vss rsil w=1e-6 l=13.1e-6 m=2
XRen3c en3b cn3 vss rsil w=1e-6 l=13.1e-6 m=2
XRen4a tn4 en4a vss rsil w=1e-6 l=13.1e-6 m=6  ; 83 ohm, five segments
XRen4b en4a en4b vss rsil w=1e-6 l=13.1e-6 m=6
XRen4c en4b en4c vss rsil w=1e-6 l=13.1e-6 m=6
XRen4d en4c en4d vss rsil w=1e-6 l=13.1e-6 m=6
XRen4e en4d cn4 vss rsil w=1e-6 l=13.1e-6 m=6
XRen5a tn5 en5 vss rsil w=1e-6 l=13.1e-6 m=6   ; 33 ohm, two segments
XRen5b en5 cn5 vss rsil w=1e-6 l=13.1e-6 m=6
* Series units abut, so the nodes between them carry no wire.
Cwcp1 cp1 vss 3f                               ; 20 um from the equaliser to the comparator
Cwcp2 cp2 vss 3f
Cwcp3 cp3 vss 3f
Cwcp4 cp4 vss 3f
Cwcp5 cp5 vss 3f
Cwcn1 cn1 vss 3f
Cwcn2 cn2 vss 3f
Cwcn3 cn3 vss 3f
Cwcn4 cn4 vss 3f
Cwcn5 cn5 vss 3f

* COMPARATORS
* Comparator k compares p-tap 3+k with n-tap 3-k and drives thermometer bit k+4.
Xc1 tp0 tn6 sckp sckn th1p th1n vcc vss vbn pa1 na1 comparator
Xc2 cp1 cn5 sckp sckn th2p th2n vcc vss vbn pa2 na2 comparator
Xc3 cp2 cn4 sckp sckn th3p th3n vcc vss vbn pa3 na3 comparator
Xc4 cp3 cn3 sckp sckn th4p th4n vcc vss vbn pa4 na4 comparator
Xc5 cp4 cn2 sckp sckn th5p th5n vcc vss vbn pa5 na5 comparator
Xc6 cp5 cn1 sckp sckn th6p th6n vcc vss vbn pa6 na6 comparator
Xc7 tp6 tn0 sckp sckn th7p th7n vcc vss vbn pa7 na7 comparator

* DUMMY PREAMPS
* They sit one step beyond each end of the ladder, so that the end comparators see
* neighbours on both sides in the averaging network.
Xd0 tpt tn7 pa0 na0 vcc vss preamp_dummy
Xd8 tp7 tnt pa8 na8 vcc vss preamp_dummy

* OFFSET AVERAGING
* Each preamp output is tied to its neighbours, so a preamp's offset is shared with the
* preamps around it. Equal to the preamp loads, which halves the gain near a threshold.
XRap0 pa0 pa1 vss rppd w=4e-6 l=2.1e-6         ; 155 ohm, as the preamp load
XRap1 pa1 pa2 vss rppd w=4e-6 l=2.1e-6
XRap2 pa2 pa3 vss rppd w=4e-6 l=2.1e-6
XRap3 pa3 pa4 vss rppd w=4e-6 l=2.1e-6
XRap4 pa4 pa5 vss rppd w=4e-6 l=2.1e-6
XRap5 pa5 pa6 vss rppd w=4e-6 l=2.1e-6
XRap6 pa6 pa7 vss rppd w=4e-6 l=2.1e-6
XRap7 pa7 pa8 vss rppd w=4e-6 l=2.1e-6
XRan0 na0 na1 vss rppd w=4e-6 l=2.1e-6
XRan1 na1 na2 vss rppd w=4e-6 l=2.1e-6
XRan2 na2 na3 vss rppd w=4e-6 l=2.1e-6
XRan3 na3 na4 vss rppd w=4e-6 l=2.1e-6
XRan4 na4 na5 vss rppd w=4e-6 l=2.1e-6
XRan5 na5 na6 vss rppd w=4e-6 l=2.1e-6
XRan6 na6 na7 vss rppd w=4e-6 l=2.1e-6
XRan7 na7 na8 vss rppd w=4e-6 l=2.1e-6
Cwap0 pa0 vss 6f                               ; 40 um, one comparator pitch of averaging route
Cwap1 pa1 vss 12f                              ; 40 um preamp to master and 40 um of averaging route
Cwap2 pa2 vss 12f
Cwap3 pa3 vss 12f
Cwap4 pa4 vss 12f
Cwap5 pa5 vss 12f
Cwap6 pa6 vss 12f
Cwap7 pa7 vss 12f
Cwap8 pa8 vss 6f
Cwan0 na0 vss 6f
Cwan1 na1 vss 12f
Cwan2 na2 vss 12f
Cwan3 na3 vss 12f
Cwan4 na4 vss 12f
Cwan5 na5 vss 12f
Cwan6 na6 vss 12f
Cwan7 na7 vss 12f
Cwan8 na8 vss 6f

* ENCODER
* The encoder's flip-flops run on their own clock branch, so the comparators' spine keeps its load.
* The clock ports ckp, ckn, ckep and cken are loaded with their routes where the ADC is placed.
Xenc th1p th1n th2p th2n th3p th3n th4p th4n th5p th5n th6p th6n th7p th7n ckep cken b0p b0n b1p b1n b2p b2n vcc vss vbn encoder

* WIRING
Cwt1p th1p vss 12f  ; 80 um comparator to encoder
Cwt1n th1n vss 12f
Cwt2p th2p vss 12f
Cwt2n th2n vss 12f
Cwt3p th3p vss 12f
Cwt3n th3n vss 12f
Cwt4p th4p vss 12f
Cwt4n th4n vss 12f
Cwt5p th5p vss 12f
Cwt5n th5n vss 12f
Cwt6p th6p vss 12f
Cwt6n th6n vss 12f
Cwt7p th7p vss 12f
Cwt7n th7n vss 12f
.ends flash_adc

.subckt preamp_dummy inp inn pap pan vcc vss
* Same devices as the comparator's preamp, with no latch behind it.

* INPUT PAIR
XQpa inpc inp pe vss npn13G2 Nx=1             ; eight units a side, as the comparator
XQpb inpc inp pe vss npn13G2 Nx=1
XQpc inpc inp pe vss npn13G2 Nx=1
XQpd inpc inp pe vss npn13G2 Nx=1
XQpe inpc inp pe vss npn13G2 Nx=1
XQpf inpc inp pe vss npn13G2 Nx=1
XQpg inpc inp pe vss npn13G2 Nx=1
XQph inpc inp pe vss npn13G2 Nx=1
XQna innc inn pe vss npn13G2 Nx=1
XQnb innc inn pe vss npn13G2 Nx=1
XQnc innc inn pe vss npn13G2 Nx=1
XQnd innc inn pe vss npn13G2 Nx=1
XQne innc inn pe vss npn13G2 Nx=1
XQnf innc inn pe vss npn13G2 Nx=1
XQng innc inn pe vss npn13G2 Nx=1
XQnh innc inn pe vss npn13G2 Nx=1
XRpt pe vss vss rppd w=4e-6 l=5.1e-6          ; 350 ohm tail, as the comparator

* CASCODE AND LOADS
XQcp pan vcc inpc vss npn13G2 Nx=2
XQcn pap vcc innc vss npn13G2 Nx=2
XRlp vcc pap vss rppd w=4e-6 l=2.1e-6         ; 155 ohm, as the comparator
XRln vcc pan vss rppd w=4e-6 l=2.1e-6
.ends preamp_dummy
