* flash_adc ladder reference start-up after a supply ramp
.include header.spice
.include cells.spice

* SUPPLY
* The transient starts with every node at zero (uic) and the supply rises over 100 ns, as in
* the bias block's own start-up run.
Vcc vcc 0 dc {vdd} pwl(0 0 100n {vdd})
Xbias vcc 0 vbn vbg bias

* FRONT END
* Inputs held at the termination level through 50 ohm, so the followers sit at their
* operating level once the supply is up.
Rdp vterm_s rxp 50
Rdn vterm_s rxn 50
XRdiv1 vcc vterm_s 0 rppd w=2e-6 l=4.36e-6 ; 0.76 vcc, the front end's VTERM
XRdiv2 vterm_s 0 0 rppd w=2e-6 l=14.4e-6
Cprp rxp 0 150f
Cprn rxn 0 150f
Xfe rxp rxn vcc 0 vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend
Cwo0p o0p 0 8f ; 120 um follower-to-ladder route
Cwo0n o0n 0 8f

* CLOCK
* Static and balanced, which is what the AC-coupled clock buffers give every ADC at start.
* The level, about 0.66 vcc, sits 0.26 V above the lane's ADC clock level at cold, which the
* ladder reference loop does not use.
Rckp vck ckp 50
Rckn vck ckn 50
XRck1 vcc vck 0 rppd w=1e-6 l=10e-6 ; 2.7 k over 5.1 k
XRck2 vck 0 0 rppd w=1e-6 l=19.4e-6

* DEVICE UNDER TEST
X1 o0p o0n ckp ckn vbg b0p b0n b1p b1n b2p b2n vcc 0 vbn flash_adc
Cb0p b0p 0 20f ; one demux_cml data pair and its route, as in the flash ADC deck
Cb0n b0n 0 20f
Cb1p b1p 0 20f
Cb1n b1n 0 20f
Cb2p b2p 0 20f
Cb2n b2n 0 20f

* With a 2 ns step limit an encoder device stalls the step on the ramp.
.option method=gear

.control
tran 0.1n 1.5u 0 0.1n uic
let span_p = v(x1.tp0) - v(x1.tp6)
let span_n = v(x1.tn0) - v(x1.tn6)

* FINAL VALUES
meas tran rf_end find v(x1.rf) at=1.5u
meas tran span_p_end find span_p at=1.5u
meas tran span_n_end find span_n at=1.5u
meas tran vbg_end find v(vbg) at=1.5u

* TIME TO 99 PER CENT
* Each reference is timed to its last entry into the band 1% around its final value.
let rf_band = abs(v(x1.rf) / rf_end - 1) - 0.01
let span_p_band = abs(span_p / span_p_end - 1) - 0.01
let span_n_band = abs(span_n / span_n_end - 1) - 0.01
let vbg_band = abs(v(vbg) / vbg_end - 1) - 0.01
meas tran t_rf when rf_band=0 fall=last
meas tran t_span_p when span_p_band=0 fall=last
meas tran t_span_n when span_n_band=0 fall=last
meas tran t_vbg when vbg_band=0 fall=last
let vbg_settle_ns = t_vbg * 1e9
let rf_settle_ns = t_rf * 1e9
let ladder_p_settle_ns = t_span_p * 1e9
let ladder_n_settle_ns = t_span_n * 1e9
let ladder_span_p_mv = span_p_end * 1000
let ladder_span_n_mv = span_n_end * 1000
print vbg_settle_ns rf_settle_ns ladder_p_settle_ns ladder_n_settle_ns ladder_span_p_mv ladder_span_n_mv
.endc
.end
