rx_frontend transient testbench
.include header.spice
.include cells.spice
.include ../ch14.sp
.param vterm = {0.76*vdd}

* SUPPLIES
Vccfe vccfe 0 {vdd}
Vccbias vccbias 0 {vdd}
Vccadc vccadc 0 {vdd}
Xbias vccbias 0 vbn vbg bias

* DRIVER
* PRBS7 from the all-ones seed, first 48 bits at 16 GBd, 800 mVppd into 100 ohm, 20 ps edges.
Vsp srcp 0 dc {vterm} pwl(
+ 0 {vterm-0.4} 565.0p {vterm-0.4} 585.0p {vterm+0.4} 627.5p {vterm+0.4} 647.5p {vterm-0.4}
+ 940.0p {vterm-0.4} 960.0p {vterm+0.4} 1065.0p {vterm+0.4} 1085.0p {vterm-0.4}
+ 1315.0p {vterm-0.4} 1335.0p {vterm+0.4} 1377.5p {vterm+0.4} 1397.5p {vterm-0.4}
+ 1440.0p {vterm-0.4} 1460.0p {vterm+0.4} 1502.5p {vterm+0.4} 1522.5p {vterm-0.4}
+ 1690.0p {vterm-0.4} 1710.0p {vterm+0.4} 1940.0p {vterm+0.4} 1960.0p {vterm-0.4}
+ 2065.0p {vterm-0.4} 2085.0p {vterm+0.4} 2127.5p {vterm+0.4} 2147.5p {vterm-0.4}
+ 2315.0p {vterm-0.4} 2335.0p {vterm+0.4} 2377.5p {vterm+0.4} 2397.5p {vterm-0.4}
+ 2440.0p {vterm-0.4} 2460.0p {vterm+0.4} 2565.0p {vterm+0.4} 2585.0p {vterm-0.4}
+ 2690.0p {vterm-0.4} 2710.0p {vterm+0.4} 2877.5p {vterm+0.4} 2897.5p {vterm-0.4}
+ 2940.0p {vterm-0.4} 2960.0p {vterm+0.4} 3002.5p {vterm+0.4} 3022.5p {vterm-0.4}
+ 3065.0p {vterm-0.4} 3085.0p {vterm+0.4} 3127.5p {vterm+0.4} 3147.5p {vterm-0.4})
Vsn srcn 0 dc {vterm} pwl(
+ 0 {vterm+0.4} 565.0p {vterm+0.4} 585.0p {vterm-0.4} 627.5p {vterm-0.4} 647.5p {vterm+0.4}
+ 940.0p {vterm+0.4} 960.0p {vterm-0.4} 1065.0p {vterm-0.4} 1085.0p {vterm+0.4}
+ 1315.0p {vterm+0.4} 1335.0p {vterm-0.4} 1377.5p {vterm-0.4} 1397.5p {vterm+0.4}
+ 1440.0p {vterm+0.4} 1460.0p {vterm-0.4} 1502.5p {vterm-0.4} 1522.5p {vterm+0.4}
+ 1690.0p {vterm+0.4} 1710.0p {vterm-0.4} 1940.0p {vterm-0.4} 1960.0p {vterm+0.4}
+ 2065.0p {vterm+0.4} 2085.0p {vterm-0.4} 2127.5p {vterm-0.4} 2147.5p {vterm+0.4}
+ 2315.0p {vterm+0.4} 2335.0p {vterm-0.4} 2377.5p {vterm-0.4} 2397.5p {vterm+0.4}
+ 2440.0p {vterm+0.4} 2460.0p {vterm-0.4} 2565.0p {vterm-0.4} 2585.0p {vterm+0.4}
+ 2690.0p {vterm+0.4} 2710.0p {vterm-0.4} 2877.5p {vterm-0.4} 2897.5p {vterm+0.4}
+ 2940.0p {vterm+0.4} 2960.0p {vterm-0.4} 3002.5p {vterm-0.4} 3022.5p {vterm+0.4}
+ 3065.0p {vterm+0.4} 3085.0p {vterm-0.4} 3127.5p {vterm-0.4} 3147.5p {vterm+0.4})
Rsp srcp txp 50
Rsn srcn txn 50
Ctxp txp 0 150f
Ctxn txn 0 150f

* CHANNEL AND RECEIVER PADS
* The channel's shunt branches return to its reference, so the reference sits at the common mode.
Vref chref 0 {vterm}
Xch txp txn padp padn chref ch14
Cpadp padp 0 150f
Cpadn padn 0 150f

Xfe padp padn vccfe 0 vbn out0p out0n out1p out1n out2p out2n out3p out3n rx_frontend

* ADC LADDER LOADS
* Stand-in for one flash ADC's input side until its own netlist is used here: a 7-tap rsil
* ladder of 18 ohm segments fed at tap 3, 1.4 mA from top to bottom, seven 50 fF comparator inputs.
.subckt ladder_load tap3 vcc vss
Itop vcc tap0 1.4m
XR01 tap0 tap1 vss rsil w=2e-6 l=3.86e-6
XR12 tap1 tap2 vss rsil w=2e-6 l=3.86e-6
XR23 tap2 tap3 vss rsil w=2e-6 l=3.86e-6
XR34 tap3 tap4 vss rsil w=2e-6 l=3.86e-6
XR45 tap4 tap5 vss rsil w=2e-6 l=3.86e-6
XR56 tap5 tap6 vss rsil w=2e-6 l=3.86e-6
Ibot tap6 vss 1.4m
C0 tap0 vss 50f
C1 tap1 vss 50f
C2 tap2 vss 50f
C3 tap3 vss 50f
C4 tap4 vss 50f
C5 tap5 vss 50f
C6 tap6 vss 50f
.ends ladder_load
XL0p out0p vccadc 0 ladder_load
XL0n out0n vccadc 0 ladder_load
XL1p out1p vccadc 0 ladder_load
XL1n out1n vccadc 0 ladder_load
XL2p out2p vccadc 0 ladder_load
XL2n out2n vccadc 0 ladder_load
XL3p out3p vccadc 0 ladder_load
XL3n out3n vccadc 0 ladder_load
Cwo0p out0p 0 36f ; 240 um follower route, as in the lane
Cwo0n out0n 0 36f
Cwo1p out1p 0 36f
Cwo1n out1n 0 36f
Cwo2p out2p 0 36f
Cwo2n out2n 0 36f
Cwo3p out3p 0 36f
Cwo3n out3n 0 36f

.control
op
let supply_ma = -i(vccfe)*1e3
let vterm_v = v(xfe.vterm)
let ctl_cm_v = v(xfe.ctlp)
let out_cm_v = v(out0p)
print supply_ma vterm_v ctl_cm_v out_cm_v

* operating point, every npn13G2 group
let vce_ctle_p = v(xfe.ctln) - v(xfe.emitp)
let vce_ctle_n = v(xfe.ctlp) - v(xfe.emitn)
let vce_ctle_tail_p = v(xfe.degp) - v(xfe.etp1)
let vce_ctle_tail_n = v(xfe.degn) - v(xfe.etn1)
print vce_ctle_p vce_ctle_n vce_ctle_tail_p vce_ctle_tail_n
let vce_follower0_p = v(vccfe) - v(out0p)
let vce_follower0_n = v(vccfe) - v(out0n)
let vce_follower0_tail_p = v(out0p) - v(xfe.eft0p1)
let vce_follower0_tail_n = v(out0n) - v(xfe.eft0n1)
print vce_follower0_p vce_follower0_n vce_follower0_tail_p vce_follower0_tail_n
let vce_follower1_p = v(vccfe) - v(out1p)
let vce_follower1_n = v(vccfe) - v(out1n)
let vce_follower1_tail_p = v(out1p) - v(xfe.eft1p1)
let vce_follower1_tail_n = v(out1n) - v(xfe.eft1n1)
print vce_follower1_p vce_follower1_n vce_follower1_tail_p vce_follower1_tail_n
let vce_follower2_p = v(vccfe) - v(out2p)
let vce_follower2_n = v(vccfe) - v(out2n)
let vce_follower2_tail_p = v(out2p) - v(xfe.eft2p1)
let vce_follower2_tail_n = v(out2n) - v(xfe.eft2n1)
print vce_follower2_p vce_follower2_n vce_follower2_tail_p vce_follower2_tail_n
let vce_follower3_p = v(vccfe) - v(out3p)
let vce_follower3_n = v(vccfe) - v(out3n)
let vce_follower3_tail_p = v(out3p) - v(xfe.eft3p1)
let vce_follower3_tail_n = v(out3n) - v(xfe.eft3n1)
print vce_follower3_p vce_follower3_n vce_follower3_tail_p vce_follower3_tail_n

tran 0.5p 5.6n
let pad = v(padp) - v(padn)
let adc0 = v(out0p) - v(out0n)
let adc3 = v(out3p) - v(out3n)
let ctle_vce = v(xfe.ctln) - v(xfe.emitp)
let ctle_tail_vce = v(xfe.degp) - v(xfe.etp1)
let follower_vce = v(vccfe) - v(out0p)
let follower_tail_vce = v(out0p) - v(xfe.eft0p1)
meas tran pad_max_v max pad from=2.6n to=5.6n
meas tran pad_min_v min pad from=2.6n to=5.6n
meas tran adc_max_v max adc0 from=2.6n to=5.6n
meas tran adc_min_v min adc0 from=2.6n to=5.6n
meas tran adc3_max_v max adc3 from=2.6n to=5.6n
meas tran ctle_vce_max max ctle_vce from=2.6n to=5.6n
meas tran ctle_vce_min min ctle_vce from=2.6n to=5.6n
meas tran ctle_tail_vce_min min ctle_tail_vce from=2.6n to=5.6n
meas tran follower_vce_max max follower_vce from=2.6n to=5.6n
meas tran follower_tail_vce_min min follower_tail_vce from=2.6n to=5.6n
meas tran follower_tail_vce_max max follower_tail_vce from=2.6n to=5.6n
wrdata wave.txt pad adc0
.endc
.end
