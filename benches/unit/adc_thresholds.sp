* flash_adc thresholds with the clock held in track
.include header.spice
.include cells.spice

.param vcm={vdd-1.0}

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Xbias vccb 0 vbn vbg bias

* INPUT
* A slow ramp up and back stands in for a dc sweep. Each slave latch holds with no input
* and sits near its metastable point at every dc step, which makes a dc sweep take minutes.
* The mean of the rising and falling crossings cancels the preamp's lag and the thermal
* memory of its input pair, which together shift each crossing by about 1.5 mV at this rate.
Vcm cm 0 {vcm}
Vd vd 0 pwl(0 -200m 1n -200m 81n 200m 161n -200m)
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp inp 50
Rsn sn inn 50

* CLOCK
Vckp ckps 0 {vdd-1.15}
Vckn ckns 0 {vdd-0.85}
Rckp ckps ckp 50
Rckn ckns ckn 50
* The spine sits behind the ADC's clock coupling, so the track levels are forced on it too.
* 10 ohm against its 500 ohm re-bias keeps it within 5 mV of them. With 50 ohm the operating
* point failed at cold on the model bench's merged netlist.
Rsckp ckps x1.sckp 10
Rsckn ckns x1.sckn 10

* DEVICE UNDER TEST
X1 inp inn ckp ckn vbg b0p b0n b1p b1n b2p b2n vcc 0 vbn flash_adc

* OUTPUT LOAD
* One demux_cml data pair (about 10 fF) and 100 um of wire on each encoder output.
Cb0p b0p 0 20f
Cb0n b0n 0 20f
Cb1p b1p 0 20f
Cb1n b1n 0 20f
Cb2p b2p 0 20f
Cb2n b2n 0 20f

* Trapezoidal integration stalls on the bias block in long static runs.
.option method=gear

.control
tran 10p 161n 0 200p
let vin = v(inp) - v(inn)

* PREAMP ZERO CROSSINGS
* Each measure has its own name, so a crossing that is not found leaves its th line unprinted.
let pre1 = v(x1.xc1.pap) - v(x1.xc1.pan)
meas tran up1 find vin when pre1=0 rise=1
meas tran down1 find vin when pre1=0 fall=1
let th_1 = (up1 + down1) / 2 * 1000
let pre2 = v(x1.xc2.pap) - v(x1.xc2.pan)
meas tran up2 find vin when pre2=0 rise=1
meas tran down2 find vin when pre2=0 fall=1
let th_2 = (up2 + down2) / 2 * 1000
let pre3 = v(x1.xc3.pap) - v(x1.xc3.pan)
meas tran up3 find vin when pre3=0 rise=1
meas tran down3 find vin when pre3=0 fall=1
let th_3 = (up3 + down3) / 2 * 1000
let pre4 = v(x1.xc4.pap) - v(x1.xc4.pan)
meas tran up4 find vin when pre4=0 rise=1
meas tran down4 find vin when pre4=0 fall=1
let th_4 = (up4 + down4) / 2 * 1000
let pre5 = v(x1.xc5.pap) - v(x1.xc5.pan)
meas tran up5 find vin when pre5=0 rise=1
meas tran down5 find vin when pre5=0 fall=1
let th_5 = (up5 + down5) / 2 * 1000
let pre6 = v(x1.xc6.pap) - v(x1.xc6.pan)
meas tran up6 find vin when pre6=0 rise=1
meas tran down6 find vin when pre6=0 fall=1
let th_6 = (up6 + down6) / 2 * 1000
let pre7 = v(x1.xc7.pap) - v(x1.xc7.pan)
meas tran up7 find vin when pre7=0 rise=1
meas tran down7 find vin when pre7=0 fall=1
let th_7 = (up7 + down7) / 2 * 1000
let lag_4 = (up4 - down4) / 2 * 1000
print th_1 th_2 th_3 th_4 th_5 th_6 th_7 lag_4

* LADDER HEADROOM OVER THE RAMP
let vce_sink_p_min = vecmin(v(x1.tp6) - v(x1.sep1))
let vce_sink_p_max = vecmax(v(x1.tp6) - v(x1.sep1))
let vce_sink_n_min = vecmin(v(x1.tn6) - v(x1.sen1))
let vce_sink_n_max = vecmax(v(x1.tn6) - v(x1.sen1))
let vsd_top_p_min = vecmin(v(vcc) - v(x1.sp0))
let vsd_top_n_min = vecmin(v(vcc) - v(x1.sn0))
let vce_preamp_max = vecmax(v(x1.xc7.inpc) - v(x1.xc7.pe))
let pre_tail_min = vecmin(v(x1.xc4.pe))
print vce_sink_p_min vce_sink_p_max vce_sink_n_min vce_sink_n_max
print vsd_top_p_min vsd_top_n_min vce_preamp_max pre_tail_min

* LADDER REFERENCE HEADROOM
let ref_tail_min = vecmin(v(x1.ae))
let vce_amp_out_min = vecmin(v(x1.pg) - v(x1.ae))
let vce_amp_out_max = vecmax(v(x1.pg) - v(x1.ae))
let vce_amp_diode_min = vecmin(v(x1.ad) - v(x1.ae))
let vce_amp_diode_max = vecmax(v(x1.ad) - v(x1.ae))
let vsd_ref_min = vecmin(v(vcc) - v(x1.md))
let ref_error_mv = vecmax(abs(v(x1.rf) - v(vbg))) * 1000
print ref_tail_min vce_amp_out_min vce_amp_out_max vce_amp_diode_min vce_amp_diode_max
print vsd_ref_min ref_error_mv
.endc
.end
