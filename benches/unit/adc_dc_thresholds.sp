* follower and flash ADC thresholds from dc operating points
.include header.spice
.include cells.spice

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Xbias vcc 0 vbn vbg bias
.nodeset v(xbias.ref)=1.2 v(xbias.core)=1.04 v(xbias.su)=0

* INPUT
* Each operating point is taken at one drive level, and two levels lie about each
* threshold at typical. The pads carry no dc current and are left out.
Vcm dcm 0 {0.76*vdd}
Vd dd 0 0
Edp drvp dcm dd 0 0.5
Edn drvn dcm dd 0 -0.5
Rdp drvp rxp 50
Rdn drvn rxn 50
Xfe rxp rxn vcc 0 vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend

* CLOCK
* The spine sits behind the ADC's clock coupling, so the track levels are forced on it too.
Vckp ckps 0 {vdd-1.15}
Vckn ckns 0 {vdd-0.85}
Rckp ckps ckp 50
Rckn ckns ckn 50
Rsckp ckps xadc.sckp 10
Rsckn ckns xadc.sckn 10

* DEVICE UNDER TEST
Xadc o0p o0n ckp ckn vbg b0p b0n b1p b1n b2p b2n vcc 0 vbn flash_adc

.control
option klu gminsteps=1 srcsteps=1

* THRESHOLD 1
alter vd dc = -0.632
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c1a = $&value
let value = (v(xadc.xc1.pap) - v(xadc.xc1.pan)) * 1000
set p1a = $&value
alter vd dc = -0.645
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c1b = $&value
let value = (v(xadc.xc1.pap) - v(xadc.xc1.pan)) * 1000
set p1b = $&value
let th_1 = $c1a + ($c1b - $c1a) * $p1a / ($p1a - $p1b)
let near_1 = abs(th_1 - $c1a)
let far_1 = abs(th_1 - $c1b)
print th_1 near_1 far_1

* THRESHOLD 2
alter vd dc = -0.42
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c2a = $&value
let value = (v(xadc.xc2.pap) - v(xadc.xc2.pan)) * 1000
set p2a = $&value
alter vd dc = -0.43
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c2b = $&value
let value = (v(xadc.xc2.pap) - v(xadc.xc2.pan)) * 1000
set p2b = $&value
let th_2 = $c2a + ($c2b - $c2a) * $p2a / ($p2a - $p2b)
let near_2 = abs(th_2 - $c2a)
let far_2 = abs(th_2 - $c2b)
print th_2 near_2 far_2

* THRESHOLD 3
alter vd dc = -0.21
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c3a = $&value
let value = (v(xadc.xc3.pap) - v(xadc.xc3.pan)) * 1000
set p3a = $&value
alter vd dc = -0.22
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c3b = $&value
let value = (v(xadc.xc3.pap) - v(xadc.xc3.pan)) * 1000
set p3b = $&value
let th_3 = $c3a + ($c3b - $c3a) * $p3a / ($p3a - $p3b)
let near_3 = abs(th_3 - $c3a)
let far_3 = abs(th_3 - $c3b)
print th_3 near_3 far_3

* THRESHOLD 4
alter vd dc = 0.0
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c4a = $&value
let value = (v(xadc.xc4.pap) - v(xadc.xc4.pan)) * 1000
set p4a = $&value
alter vd dc = 0.01
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c4b = $&value
let value = (v(xadc.xc4.pap) - v(xadc.xc4.pan)) * 1000
set p4b = $&value
let th_4 = $c4a + ($c4b - $c4a) * $p4a / ($p4a - $p4b)
let near_4 = abs(th_4 - $c4a)
let far_4 = abs(th_4 - $c4b)
print th_4 near_4 far_4

* THRESHOLD 5
alter vd dc = 0.21
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c5a = $&value
let value = (v(xadc.xc5.pap) - v(xadc.xc5.pan)) * 1000
set p5a = $&value
alter vd dc = 0.22
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c5b = $&value
let value = (v(xadc.xc5.pap) - v(xadc.xc5.pan)) * 1000
set p5b = $&value
let th_5 = $c5a + ($c5b - $c5a) * $p5a / ($p5a - $p5b)
let near_5 = abs(th_5 - $c5a)
let far_5 = abs(th_5 - $c5b)
print th_5 near_5 far_5

* THRESHOLD 6
alter vd dc = 0.42
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c6a = $&value
let value = (v(xadc.xc6.pap) - v(xadc.xc6.pan)) * 1000
set p6a = $&value
alter vd dc = 0.43
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c6b = $&value
let value = (v(xadc.xc6.pap) - v(xadc.xc6.pan)) * 1000
set p6b = $&value
let th_6 = $c6a + ($c6b - $c6a) * $p6a / ($p6a - $p6b)
let near_6 = abs(th_6 - $c6a)
let far_6 = abs(th_6 - $c6b)
print th_6 near_6 far_6

* THRESHOLD 7
alter vd dc = 0.632
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c7a = $&value
let value = (v(xadc.xc7.pap) - v(xadc.xc7.pan)) * 1000
set p7a = $&value
alter vd dc = 0.645
op
let value = (v(xfe.ctlp) - v(xfe.ctln)) * 1000
set c7b = $&value
let value = (v(xadc.xc7.pap) - v(xadc.xc7.pan)) * 1000
set p7b = $&value
let th_7 = $c7a + ($c7b - $c7a) * $p7a / ($p7a - $p7b)
let near_7 = abs(th_7 - $c7a)
let far_7 = abs(th_7 - $c7b)
print th_7 near_7 far_7

.endc
.end
