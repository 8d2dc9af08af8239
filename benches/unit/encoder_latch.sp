* encoder flip-flop latch: regeneration time constant
.include header.spice
.include cells.spice

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Xbias vccb 0 vbn vbg bias

* DATA
* 10 uV differential at the upper CML level through 300 ohm, the latch's own output impedance
Vdp sdp 0 {vdd-0.15+0.000005}
Vdn sdn 0 {vdd-0.15-0.000005}
Rdp sdp dp 300
Rdn sdn dn 300

* CLOCK
* Tracks until 200 ps, then holds. 0.64 vcc with 0.15 V a side and 20 ps edges through 50 ohm.
Vckp sckp 0 pwl(0 {0.64*vdd+0.15} 190p {0.64*vdd+0.15} 210p {0.64*vdd-0.15})
Vckn sckn 0 pwl(0 {0.64*vdd-0.15} 190p {0.64*vdd-0.15} 210p {0.64*vdd+0.15})
Rckp sckp ckp 50
Rckn sckn ckn 50

* DEVICE UNDER TEST AND NEXT LATCH
X1 dp dn ckp ckn qp qn vcc 0 vbn encoder_latch
X2 qp qn ckn ckp q2p q2n vcc 0 vbn encoder_latch

.control
tran 0.1p 400p 0 0.1p
let q = v(qp) - v(qn)
meas tran t1 when q=1m cross=1
meas tran t10 when q=10m cross=1
meas tran t100 when q=100m cross=1
meas tran q_at_clock find q at=200p
let tau_ps = (t100 - t1) / ln(100) * 1e12
let hold_to_100mv_ps = t100 * 1e12 - 200
print q_at_clock tau_ps hold_to_100mv_ps
.endc
.end
