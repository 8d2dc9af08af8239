rx_frontend pulse response testbench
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
* One 62.5 ps pulse from rest, 800 mV open circuit (400 mV into 100 ohm), 20 ps edges.
Vsp srcp 0 dc {vterm} pwl(0 {vterm} 190p {vterm} 210p {vterm+0.4} 252.5p {vterm+0.4} 272.5p {vterm})
Vsn srcn 0 dc {vterm} pwl(0 {vterm} 190p {vterm} 210p {vterm-0.4} 252.5p {vterm-0.4} 272.5p {vterm})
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
tran 0.25p 3.4n
let pad = v(padp) - v(padn)
let adc = v(out0p) - v(out0n)
let adc_rest = adc - adc[0]
let pad_rest = pad - pad[0]

* cursors at the pulse peak and one UI either side
meas tran pad_main_v max pad_rest from=2n to=3.4n
meas tran adc_main_v max adc_rest from=2n to=3.4n
let adc_half = adc_main_v/2
meas tran t_half when adc_rest=adc_half rise=1
let slope = deriv(adc_rest)
meas tran t_main when slope=0 fall=1 from=$&t_half
let t_pre = t_main - 62.5p
let t_post1 = t_main + 62.5p
let t_post2 = t_main + 125p
meas tran adc_pre_v find adc_rest at=$&t_pre
meas tran adc_post1_v find adc_rest at=$&t_post1
meas tran adc_post2_v find adc_rest at=$&t_post2
meas tran adc_low_v min adc_rest from=2n to=3.4n
let main_mv = adc_main_v*1e3
let pre_mv = adc_pre_v*1e3
let post1_mv = adc_post1_v*1e3
let post2_mv = adc_post2_v*1e3
let post1_pct = adc_post1_v/adc_main_v*100
let peak_mv = max(adc_main_v, -adc_low_v)*1e3
let pad_main_mv = pad_main_v*1e3
let pad_main_pct = pad_main_v/0.4*100
print pad_main_mv pad_main_pct main_mv pre_mv post1_mv post2_mv post1_pct peak_mv
wrdata pulse.txt pad_rest adc_rest
.endc
.end
