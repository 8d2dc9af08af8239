bias testbench
.include header.spice
.include cells.spice

* SUPPLY
* The PWL ramp is used only by the transient, which starts with every node at zero (uic). The
* operating point and the dc sweeps take the dc value.
Vcc vcc 0 dc {vdd} pwl(0 0 100n {vdd})
Xbias vcc 0 vbn vbg bias

* TAIL LOAD
* One observed tail unit and 1199 more on one instance, collectors at 1.2 V as in a CML tail.
Vtail coltail 0 1.2
XQtail coltail vbn emtail 0 npn13G2 Nx=1
XRtail emtail 0 0 rppd w=1e-6 l=1.5e-6
Vload colload 0 1.2
Vloadb vbn vbnload 0
XQload colload vbnload emload 0 npn13G2 Nx=1 m=1199
XRload emload 0 0 rppd w=1e-6 l=1.5e-6 m=1199
Cwvbn vbn 0 2p ; 1200 tail bases spread over about 3 mm of vbn wiring
Cwvbg vbg 0 0.5p ; vbg wiring to the four ADCs

* LOAD STEPS
* Zero in the operating point. The dc sweep loads vbg with up to 50 uA, and the transient
* steps vbn by 0.5 mA at 450 ns and vbg by 20 uA at 550 ns to show the settling of both buffers.
Ivbg vbg 0 dc 0 pulse(0 20u 550n 0.1n 0.1n 60n 1)
Ivbn vbn 0 dc 0 pulse(0 0.5m 450n 0.1n 0.1n 60n 1)

.control
op
let vbg_v = v(vbg)
let vbn_v = v(vbn)
let itail_ua = -i(vtail)*1e6
let iload_ma = -i(vload)*1e3
let ibias_ma = -i(vcc)*1e3
print vbg_v vbn_v itail_ua iload_ma ibias_ma

* headroom, every npn13G2 of the block
let vce_qa = v(xbias.colla) - v(xbias.ptat)
let vce_qb = v(xbias.collb) - v(xbias.emitb)
let vce_qd = v(xbias.helper) - v(xbias.mid)
let vce_qr = v(xbias.mid) - v(xbias.emitr)
let vce_qf = v(xbias.colf) - v(vbn)
let v_clamp = v(vcc) - v(xbias.colf)
let vce_qba = v(xbias.bufo) - v(xbias.bufe)
let vce_qbb = v(xbias.bufd) - v(xbias.bufe)
let v_buffer_tail = v(xbias.bufe)
let vce_tail = v(coltail) - v(emtail)
print vce_qa vce_qb vce_qba vce_qbb v_buffer_tail vce_qd vce_qr vce_qf vce_tail v_clamp

* LIGHTEST LOAD
* The 1199 units' bases are taken 1 V below vbn, so only the observed unit hangs on vbn. The
* helper's collector drop then falls to its own pull-down current, where its Vce is highest.
alter vloadb dc=1
op
let vbn_light_v = v(vbn)
let itail_light_ua = -i(vtail)*1e6
let vce_qf_light = v(xbias.colf) - v(vbn)
print vbn_light_v itail_light_ua vce_qf_light
alter vloadb dc=0

dc vcc 2.375 2.625 0.25
let line_mv_per_v = (v(vbg)[1] - v(vbg)[0])/0.25*1e3
let line_tail_pct_per_v = (i(vtail)[1] - i(vtail)[0])/i(vtail)[0]/0.25*100
print line_mv_per_v line_tail_pct_per_v

dc ivbg 0 50u 50u
let load_vbg_mv = (v(vbg)[1] - v(vbg)[0])*1e3
let load_tail_pct = (i(vtail)[1] - i(vtail)[0])/i(vtail)[0]*100
print load_vbg_mv load_tail_pct

dc temp 0 105 15
let vbg_max = vecmax(v(vbg))
let vbg_min = vecmin(v(vbg))
let tc_ppm_per_k = (vbg_max - vbg_min)/mean(v(vbg))/105*1e6
let vbg_t0 = v(vbg)[0]
let vbg_t105 = v(vbg)[7]
let itail_t0_ua = -i(vtail)[0]*1e6
let itail_t105_ua = -i(vtail)[7]*1e6
print tc_ppm_per_k vbg_t0 vbg_t105 itail_t0_ua itail_t105_ua
wrdata dc_temp.txt v(vbg) v(vbn)

tran 0.1n 700n uic
meas tran vbg_start find v(vbg) at=400n
meas tran vbn_start find v(vbn) at=400n
meas tran itail_start find i(vtail) at=400n
let itail_start_ua = -itail_start*1e6
print itail_start_ua
meas tran t_settle when v(vbg)=1.1 rise=1
meas tran vbn_step_low min v(vbn) from=450n to=510n
meas tran vbn_step_high max v(vbn) from=510n to=550n
meas tran vbg_step_low min v(vbg) from=550n to=610n
meas tran vbg_step_high max v(vbg) from=610n to=700n
meas tran vbn_during_vbg_step max v(vbn) from=550n to=700n
let vbn_step_dip_mv = (vbn_start - vbn_step_low)*1e3
let vbg_step_dip_mv = (vbg_start - vbg_step_low)*1e3
let vbg_step_overshoot_mv = (vbg_step_high - vbg_start)*1e3
let vbn_shift_on_vbg_step_mv = (vbn_during_vbg_step - vbn_start)*1e3
print vbn_step_dip_mv vbg_step_dip_mv vbg_step_overshoot_mv vbn_shift_on_vbg_step_mv
wrdata start.txt v(vbg) v(vbn) v(vcc)
.endc
.end
