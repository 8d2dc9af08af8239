.subckt comparator inp inn ckp ckn qp qn vcc vss vbn pap pan

* PREAMP INPUT PAIR
* Eight units a side keep the pair's dVbe sigma near 1.8 mV.
XQpa inpc inp pe vss npn13G2 Nx=1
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

* The tail is a resistor because the input common mode is fixed by the follower and an
* HBT source would be left with about 0.3 V at cold.
XRpt pe vss vss rppd w=4e-6 l=5.1e-6          ; 350 ohm, 2 mA from 0.7 V at typical

* PREAMP CASCODE AND LOADS
* The loads' outputs pap and pan are ports, so the flash ADC can average neighbouring preamps.
* Cascode bases sit on vcc, which keeps the pair below 1.1 V Vce at every corner.
XQcp pan vcc inpc vss npn13G2 Nx=2            ; carries the whole tail when overdriven
XQcn pap vcc innc vss npn13G2 Nx=2
XRlp vcc pap vss rppd w=4e-6 l=2.1e-6         ; 155 ohm, gain 5 at 1 mA a side
XRln vcc pan vss rppd w=4e-6 l=2.1e-6

* MASTER LATCH
* Tracks while ckp is low and regenerates while it is high. The master must forget a
* full-scale decision within its track window, so its loads are 150 ohm at 2 mA (about
* 10 ps against 45 ps of window) and the slave's track pair has one unit a side.
XQmtp mn pap mt vss npn13G2 Nx=1              ; track pair, two units a side
XQmtq mn pap mt vss npn13G2 Nx=1
XQmtn mp pan mt vss npn13G2 Nx=1
XQmto mp pan mt vss npn13G2 Nx=1
XQmhp mn mp mh vss npn13G2 Nx=1               ; cross-coupled pair, two units a side
XQmhq mn mp mh vss npn13G2 Nx=1
XQmhn mp mn mh vss npn13G2 Nx=1
XQmho mp mn mh vss npn13G2 Nx=1
XRmp vcc mp vss rppd w=4e-6 l=2e-6            ; 150 ohm, 0.3 V swing at 2 mA
XRmn vcc mn vss rppd w=4e-6 l=2e-6
XQmck mt ckn mtail vss npn13G2 Nx=2           ; clock pair, 2 mA at 1 mA per emitter unit
XQmcl mh ckp mtail vss npn13G2 Nx=2

* MILLER NEUTRALISATION
* The track pair's Cbc carries the master's 0.3 V recovery back onto the preamp output and
* would hold it near the previous decision for about 30 ps. Matching junctions from the opposite
* collector cancel that charge. Base and emitter are tied, so they carry no current.
XQmnp mp pap pap vss npn13G2 Nx=1             ; one per track unit
XQmnq mp pap pap vss npn13G2 Nx=1
XQmnn mn pan pan vss npn13G2 Nx=1
XQmno mn pan pan vss npn13G2 Nx=1

* MASTER TAIL
XQmt1 mtail vbn mte1 vss npn13G2 Nx=1         ; eight 0.25 mA units
XQmt2 mtail vbn mte2 vss npn13G2 Nx=1
XQmt3 mtail vbn mte3 vss npn13G2 Nx=1
XQmt4 mtail vbn mte4 vss npn13G2 Nx=1
XRmt1 mte1 vss vss rppd w=1e-6 l=1.5e-6
XRmt2 mte2 vss vss rppd w=1e-6 l=1.5e-6
XRmt3 mte3 vss vss rppd w=1e-6 l=1.5e-6
XRmt4 mte4 vss vss rppd w=1e-6 l=1.5e-6
XQmt5 mtail vbn mte5 vss npn13G2 Nx=1
XRmt5 mte5 vss vss rppd w=1e-6 l=1.5e-6
XQmt6 mtail vbn mte6 vss npn13G2 Nx=1
XRmt6 mte6 vss vss rppd w=1e-6 l=1.5e-6
XQmt7 mtail vbn mte7 vss npn13G2 Nx=1
XRmt7 mte7 vss vss rppd w=1e-6 l=1.5e-6
XQmt8 mtail vbn mte8 vss npn13G2 Nx=1
XRmt8 mte8 vss vss rppd w=1e-6 l=1.5e-6

* SLAVE LATCH
* Passes the master while ckp is high and holds while it is low.
XQstp qn mp st vss npn13G2 Nx=1               ; one unit a side keeps its kick onto the master small
XQstn qp mn st vss npn13G2 Nx=1
XQshp qn qp sh vss npn13G2 Nx=1
XQshq qn qp sh vss npn13G2 Nx=1
XQshn qp qn sh vss npn13G2 Nx=1
XQsho qp qn sh vss npn13G2 Nx=1
XRsp vcc qp vss rppd w=2e-6 l=2e-6            ; 300 ohm, upper CML level
XRsn vcc qn vss rppd w=2e-6 l=2e-6
XQsck st ckp stail vss npn13G2 Nx=2
XQscl sh ckn stail vss npn13G2 Nx=2

* SLAVE TAIL
XQst1 stail vbn ste1 vss npn13G2 Nx=1
XQst2 stail vbn ste2 vss npn13G2 Nx=1
XQst3 stail vbn ste3 vss npn13G2 Nx=1
XQst4 stail vbn ste4 vss npn13G2 Nx=1
XRst1 ste1 vss vss rppd w=1e-6 l=1.5e-6
XRst2 ste2 vss vss rppd w=1e-6 l=1.5e-6
XRst3 ste3 vss vss rppd w=1e-6 l=1.5e-6
XRst4 ste4 vss vss rppd w=1e-6 l=1.5e-6

* WIRING
* pap and pan are loaded by the flash ADC, which also routes them to the averaging resistors.
Cwma mp vss 6f                                ; 40 um master to slave
Cwmb mn vss 6f
.ends comparator
