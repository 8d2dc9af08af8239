rx_frontend ac testbench
.include header.spice
.include cells.spice
.param vterm = {0.76*vdd}

* SUPPLIES
Vccfe vccfe 0 {vdd}
Vccbias vccbias 0 {vdd}
Vccadc vccadc 0 {vdd}
Xbias vccbias 0 vbn vbg bias

* DRIVER AND PADS
* Differential port of 100 ohm, common mode at the block's own vterm.
Vsp srcp 0 dc {vterm} ac 0.5
Vsn srcn 0 dc {vterm} ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50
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
let out_cm_v = v(out0p)
let out_offset_mv = (v(out0p) - v(out0n))*1e3
print supply_ma vterm_v out_cm_v out_offset_mv

ac dec 200 10Meg 100G
let vin = v(padp) - v(padn)
let h = (v(out0p) - v(out0n))/vin
let gain_db = db(h)
let zin = vin/(-i(vsp))
let s11 = (zin - 100)/(zin + 100)
let rl_db = -db(s11)
let cin_ff = (imag(2/zin)/(2*pi*frequency))*1e15 - 150
meas ac gain_lf_db find gain_db at=100Meg
meas ac gain_8g_db find gain_db at=8G
meas ac gain_peak_db max gain_db
let gain_slope = deriv(gain_db)
meas ac f_peak when gain_slope=0 fall=1 from=100Meg
let f_peak_ghz = f_peak/1e9
let peaking_8g_db = gain_8g_db - gain_lf_db
let gain_3db = gain_lf_db - 3
meas ac f3db when gain_db=gain_3db fall=last
let f3db_ghz = f3db/1e9
let gain_peak_3db = gain_peak_db - 3
meas ac f3db_peak when gain_db=gain_peak_3db fall=last
let f3db_peak_ghz = f3db_peak/1e9
meas ac cin_8g_ff find cin_ff at=8G
meas ac cin_2g_ff find cin_ff at=2G
meas ac rl_worst_db min rl_db from=100Meg to=8G
meas ac rl_8g_db find rl_db at=8G
print peaking_8g_db f_peak_ghz f3db_ghz f3db_peak_ghz

ac lin 4000 20Meg 80G
let vin = v(padp) - v(padn)
let h = (v(out0p) - v(out0n))/vin
let zin = vin/(-i(vsp))
wrdata response.txt h zin
.endc
.end
