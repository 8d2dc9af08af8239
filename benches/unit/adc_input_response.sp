ADC input response through the channel, for the sample density at the thresholds
.include header.spice
.include cells.spice
.include ch14.sp
.param vterm = {0.76*vdd}

* SUPPLIES
Vccfe vccfe 0 {vdd}
Vccbias vccbias 0 {vdd}
Vccadc vccadc 0 {vdd}
Xbias vccbias 0 vbn vbg bias

* DRIVER, CHANNEL AND PADS
* 1 V differential open circuit behind 50 ohm a side, as the lane's response is scaled.
Vdrvp drvp 0 dc {vterm} ac 0.5
Vdrvn drvn 0 dc {vterm} ac -0.5
Rdp drvp txp 50
Rdn drvn txn 50
Cptp txp 0 150f
Cptn txn 0 150f
Xch txp txn padp padn 0 ch14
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
ac lin 400 80e6 32e9
let h = v(out0p) - v(out0n)
let hr = real(h)
let hi = imag(h)
set wr_singlescale
wrdata response.txt hr hi
.endc
.end
