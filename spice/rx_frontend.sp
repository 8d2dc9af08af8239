.subckt rx_frontend inp inn vcc vss vbn out0p out0n out1p out1n out2p out2n out3p out3n

* TERMINATION
XRtermp inp vterm vss rppd w=10e-6 l=1.67e-6 ; 50 ohm, wide for current and matching
XRtermn inn vterm vss rppd w=10e-6 l=1.67e-6 ; 50 ohm

* VTERM
* A divider puts vterm near 0.76 vcc, so the CTLE keeps its tail headroom at cold and its Vce under 1.6 V at the fast corner.
XRvtop vcc vterm vss rppd w=2e-6 l=4.36e-6 ; upper leg, 600 ohm
XRvbot vterm vss vss rppd w=2e-6 l=14.4e-6 ; lower leg, 1900 ohm
XCvt1 vterm vss cap_cmim w=60e-6 l=60e-6 ; vterm decoupling, about 5.4 pF each
XCvt2 vterm vss cap_cmim w=60e-6 l=60e-6 ; vterm decoupling, about 5.4 pF each
XCvt3 vterm vss cap_cmim w=60e-6 l=60e-6 ; vterm decoupling, about 5.4 pF each
XCvt4 vterm vss cap_cmim w=60e-6 l=60e-6 ; vterm decoupling, about 5.4 pF each

* CTLE PAIR
XQcp1 ctln inp emitp vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcp2 ctln inp emitp vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcp3 ctln inp emitp vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcp4 ctln inp emitp vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcp5 ctln inp emitp vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcp6 ctln inp emitp vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcp7 ctln inp emitp vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcp8 ctln inp emitp vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcn1 ctlp inn emitn vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcn2 ctlp inn emitn vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcn3 ctlp inn emitn vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcn4 ctlp inn emitn vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcn5 ctlp inn emitn vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcn6 ctlp inn emitn vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcn7 ctlp inn emitn vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XQcn8 ctlp inn emitn vss npn13G2 Nx=1 ; input unit, eight a side for Cin under 80 fF
XRsp emitp degp vss rppd w=10e-6 l=1.59e-6 ; 48 ohm, sets the high-frequency gain, wide to keep the heads small
XRsn emitn degn vss rppd w=10e-6 l=1.59e-6 ; 48 ohm
XRe degp degn vss rppd w=2e-6 l=1.74e-6 ; sets the low-frequency gain, 260 ohm
XCe degp degn cap_cmim w=18.3e-6 l=18.3e-6 ; zero near 1.2 GHz
XQtp1 degp vbn etp1 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtp1 etp1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtp2 degp vbn etp2 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtp2 etp2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtp3 degp vbn etp3 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtp3 etp3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtp4 degp vbn etp4 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtp4 etp4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtp5 degp vbn etp5 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtp5 etp5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtp6 degp vbn etp6 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtp6 etp6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtp7 degp vbn etp7 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtp7 etp7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtp8 degp vbn etp8 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtp8 etp8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtn1 degn vbn etn1 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtn1 etn1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtn2 degn vbn etn2 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtn2 etn2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtn3 degn vbn etn3 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtn3 etn3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtn4 degn vbn etn4 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtn4 etn4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtn5 degn vbn etn5 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtn5 etn5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtn6 degn vbn etn6 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtn6 etn6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtn7 degn vbn etn7 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtn7 etn7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQtn8 degn vbn etn8 vss npn13G2 Nx=1 ; tail unit, eight give 2 mA a side
XRtn8 etn8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRLp vcc ctlp vss rppd w=6e-6 l=1.87e-6 ; 92 ohm, drop of 0.18 V puts the ADC common mode near vcc - 1 V
XRLn vcc ctln vss rppd w=6e-6 l=1.87e-6 ; 92 ohm

* FOLLOWERS
XQf0p1 vcc ctlp out0p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0p2 vcc ctlp out0p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0p3 vcc ctlp out0p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0p4 vcc ctlp out0p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0p5 vcc ctlp out0p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0p6 vcc ctlp out0p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0p7 vcc ctlp out0p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0p8 vcc ctlp out0p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQft0p1 ftc0p vbn eft0p1 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0p1 eft0p1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0p2 ftc0p vbn eft0p2 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0p2 eft0p2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0p3 ftc0p vbn eft0p3 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0p3 eft0p3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0p4 ftc0p vbn eft0p4 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0p4 eft0p4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0p5 ftc0p vbn eft0p5 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0p5 eft0p5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0p6 ftc0p vbn eft0p6 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0p6 eft0p6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0p7 ftc0p vbn eft0p7 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0p7 eft0p7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0p8 ftc0p vbn eft0p8 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0p8 eft0p8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRfc0p out0p ftc0p vss rppd w=8e-6 l=3.6e-6 ; 125 ohm over the tails, whose Vce the signal took past 1.6 V at fast
XQf0n1 vcc ctln out0n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0n2 vcc ctln out0n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0n3 vcc ctln out0n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0n4 vcc ctln out0n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0n5 vcc ctln out0n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0n6 vcc ctln out0n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0n7 vcc ctln out0n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf0n8 vcc ctln out0n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQft0n1 ftc0n vbn eft0n1 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0n1 eft0n1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0n2 ftc0n vbn eft0n2 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0n2 eft0n2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0n3 ftc0n vbn eft0n3 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0n3 eft0n3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0n4 ftc0n vbn eft0n4 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0n4 eft0n4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0n5 ftc0n vbn eft0n5 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0n5 eft0n5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0n6 ftc0n vbn eft0n6 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0n6 eft0n6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0n7 ftc0n vbn eft0n7 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0n7 eft0n7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft0n8 ftc0n vbn eft0n8 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft0n8 eft0n8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRfc0n out0n ftc0n vss rppd w=8e-6 l=3.6e-6 ; 125 ohm over the tails, whose Vce the signal took past 1.6 V at fast
XQf1p1 vcc ctlp out1p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1p2 vcc ctlp out1p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1p3 vcc ctlp out1p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1p4 vcc ctlp out1p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1p5 vcc ctlp out1p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1p6 vcc ctlp out1p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1p7 vcc ctlp out1p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1p8 vcc ctlp out1p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQft1p1 ftc1p vbn eft1p1 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1p1 eft1p1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1p2 ftc1p vbn eft1p2 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1p2 eft1p2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1p3 ftc1p vbn eft1p3 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1p3 eft1p3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1p4 ftc1p vbn eft1p4 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1p4 eft1p4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1p5 ftc1p vbn eft1p5 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1p5 eft1p5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1p6 ftc1p vbn eft1p6 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1p6 eft1p6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1p7 ftc1p vbn eft1p7 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1p7 eft1p7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1p8 ftc1p vbn eft1p8 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1p8 eft1p8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRfc1p out1p ftc1p vss rppd w=8e-6 l=3.6e-6 ; 125 ohm over the tails, whose Vce the signal took past 1.6 V at fast
XQf1n1 vcc ctln out1n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1n2 vcc ctln out1n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1n3 vcc ctln out1n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1n4 vcc ctln out1n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1n5 vcc ctln out1n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1n6 vcc ctln out1n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1n7 vcc ctln out1n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf1n8 vcc ctln out1n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQft1n1 ftc1n vbn eft1n1 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1n1 eft1n1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1n2 ftc1n vbn eft1n2 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1n2 eft1n2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1n3 ftc1n vbn eft1n3 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1n3 eft1n3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1n4 ftc1n vbn eft1n4 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1n4 eft1n4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1n5 ftc1n vbn eft1n5 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1n5 eft1n5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1n6 ftc1n vbn eft1n6 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1n6 eft1n6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1n7 ftc1n vbn eft1n7 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1n7 eft1n7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft1n8 ftc1n vbn eft1n8 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft1n8 eft1n8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRfc1n out1n ftc1n vss rppd w=8e-6 l=3.6e-6 ; 125 ohm over the tails, whose Vce the signal took past 1.6 V at fast
XQf2p1 vcc ctlp out2p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2p2 vcc ctlp out2p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2p3 vcc ctlp out2p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2p4 vcc ctlp out2p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2p5 vcc ctlp out2p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2p6 vcc ctlp out2p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2p7 vcc ctlp out2p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2p8 vcc ctlp out2p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQft2p1 ftc2p vbn eft2p1 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2p1 eft2p1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2p2 ftc2p vbn eft2p2 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2p2 eft2p2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2p3 ftc2p vbn eft2p3 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2p3 eft2p3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2p4 ftc2p vbn eft2p4 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2p4 eft2p4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2p5 ftc2p vbn eft2p5 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2p5 eft2p5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2p6 ftc2p vbn eft2p6 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2p6 eft2p6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2p7 ftc2p vbn eft2p7 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2p7 eft2p7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2p8 ftc2p vbn eft2p8 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2p8 eft2p8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRfc2p out2p ftc2p vss rppd w=8e-6 l=3.6e-6 ; 125 ohm over the tails, whose Vce the signal took past 1.6 V at fast
XQf2n1 vcc ctln out2n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2n2 vcc ctln out2n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2n3 vcc ctln out2n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2n4 vcc ctln out2n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2n5 vcc ctln out2n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2n6 vcc ctln out2n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2n7 vcc ctln out2n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf2n8 vcc ctln out2n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQft2n1 ftc2n vbn eft2n1 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2n1 eft2n1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2n2 ftc2n vbn eft2n2 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2n2 eft2n2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2n3 ftc2n vbn eft2n3 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2n3 eft2n3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2n4 ftc2n vbn eft2n4 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2n4 eft2n4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2n5 ftc2n vbn eft2n5 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2n5 eft2n5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2n6 ftc2n vbn eft2n6 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2n6 eft2n6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2n7 ftc2n vbn eft2n7 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2n7 eft2n7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft2n8 ftc2n vbn eft2n8 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft2n8 eft2n8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRfc2n out2n ftc2n vss rppd w=8e-6 l=3.6e-6 ; 125 ohm over the tails, whose Vce the signal took past 1.6 V at fast
XQf3p1 vcc ctlp out3p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3p2 vcc ctlp out3p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3p3 vcc ctlp out3p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3p4 vcc ctlp out3p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3p5 vcc ctlp out3p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3p6 vcc ctlp out3p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3p7 vcc ctlp out3p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3p8 vcc ctlp out3p vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQft3p1 ftc3p vbn eft3p1 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3p1 eft3p1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3p2 ftc3p vbn eft3p2 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3p2 eft3p2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3p3 ftc3p vbn eft3p3 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3p3 eft3p3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3p4 ftc3p vbn eft3p4 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3p4 eft3p4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3p5 ftc3p vbn eft3p5 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3p5 eft3p5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3p6 ftc3p vbn eft3p6 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3p6 eft3p6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3p7 ftc3p vbn eft3p7 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3p7 eft3p7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3p8 ftc3p vbn eft3p8 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3p8 eft3p8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRfc3p out3p ftc3p vss rppd w=8e-6 l=3.6e-6 ; 125 ohm over the tails, whose Vce the signal took past 1.6 V at fast
XQf3n1 vcc ctln out3n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3n2 vcc ctln out3n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3n3 vcc ctln out3n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3n4 vcc ctln out3n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3n5 vcc ctln out3n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3n6 vcc ctln out3n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3n7 vcc ctln out3n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQf3n8 vcc ctln out3n vss npn13G2 Nx=1 ; follower unit, eight a side for the ADC threshold budget
XQft3n1 ftc3n vbn eft3n1 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3n1 eft3n1 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3n2 ftc3n vbn eft3n2 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3n2 eft3n2 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3n3 ftc3n vbn eft3n3 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3n3 eft3n3 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3n4 ftc3n vbn eft3n4 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3n4 eft3n4 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3n5 ftc3n vbn eft3n5 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3n5 eft3n5 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3n6 ftc3n vbn eft3n6 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3n6 eft3n6 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3n7 ftc3n vbn eft3n7 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3n7 eft3n7 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XQft3n8 ftc3n vbn eft3n8 vss npn13G2 Nx=1 ; follower tail unit, 2 mA drives 350 fF of ladder
XRft3n8 eft3n8 vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XRfc3n out3n ftc3n vss rppd w=8e-6 l=3.6e-6 ; 125 ohm over the tails, whose Vce the signal took past 1.6 V at fast
.ends rx_frontend
