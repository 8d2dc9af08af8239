* flash_adc tap delay and input capacitance, the ac part of the flash_adc testbench
.include header.spice
.include cells.spice

.param vcm={vdd-1.0}
.param cklo={vdd-1.15}
.param ckhi={vdd-0.85}
.param tck=125p

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Xbias vccb 0 vbn vbg bias

* INPUT
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp inp 50
Rsn sn inn 50

* CLOCK
Vckp ckps 0 pulse({cklo} {ckhi} 100p 20p 20p 42.5p {tck})
Vckn ckns 0 pulse({ckhi} {cklo} 100p 20p 20p 42.5p {tck})
Rckp ckps ckp 50
Rckn ckns ckn 50
Cwkp ckp 0 53.5f ; the lane's spine feed (21.5 fF) and encoder branch (32 fF), tied here
Cwkn ckn 0 53.5f

* DEVICE UNDER TEST
X1 inp inn ckp ckn ckp ckn vbg b0p b0n b1p b1n b2p b2n vcc 0 vbn flash_adc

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
set wr_singlescale
let tck = 125e-12
let t0 = 110e-12

* OPERATING POINT
op
let i_adc_ma = -i(vcc) * 1000
let tap_p0_mv = (v(x1.tp0) - v(inp)) * 1000
let tap_p6_mv = (v(x1.tp6) - v(inp)) * 1000
let tap_n0_mv = (v(x1.tn0) - v(inn)) * 1000
let tap_n6_mv = (v(x1.tn6) - v(inn)) * 1000
let vce_sink_p = v(x1.tp7) - v(x1.sep1)
let vsd_top_p = v(vcc) - v(x1.sp0)
print i_adc_ma tap_p0_mv tap_p6_mv tap_n0_mv tap_n6_mv vce_sink_p vsd_top_p

* TAP DELAY SPREAD
* Delay from the ADC pins to each comparator's input pair, from the phase at 4 GHz.
ac lin 1 4g 4g
let vpins = v(inp) - v(inn)
let d1 = -cph((v(x1.tp0) - v(x1.tn6)) / vpins) / (2 * pi * 4e9) * 1e12
let d2 = -cph((v(x1.cp1) - v(x1.cn5)) / vpins) / (2 * pi * 4e9) * 1e12
let d3 = -cph((v(x1.cp2) - v(x1.cn4)) / vpins) / (2 * pi * 4e9) * 1e12
let d4 = -cph((v(x1.cp3) - v(x1.cn3)) / vpins) / (2 * pi * 4e9) * 1e12
let d5 = -cph((v(x1.cp4) - v(x1.cn2)) / vpins) / (2 * pi * 4e9) * 1e12
let d6 = -cph((v(x1.cp5) - v(x1.cn1)) / vpins) / (2 * pi * 4e9) * 1e12
let d7 = -cph((v(x1.tp6) - v(x1.tn0)) / vpins) / (2 * pi * 4e9) * 1e12
let dly = vector(7)
let dly[0] = real(d1)
let dly[1] = real(d2)
let dly[2] = real(d3)
let dly[3] = real(d4)
let dly[4] = real(d5)
let dly[5] = real(d6)
let dly[6] = real(d7)
let tap_delay_spread_ps = vecmax(dly) - vecmin(dly)
let tap_delay_centre_ps = real(d4)
let tap_delay_outer_ps = real(d1)
print tap_delay_centre_ps tap_delay_outer_ps tap_delay_spread_ps
let iin = (v(sp) - v(inp)) / 50
let cin_pin_pf = real(imag(iin) / (2 * pi * 4e9 * mag(v(inp) - v(cm))) * 1e12)
print cin_pin_pf
.endc
.end
