* comparator testbench: offset, gain, bandwidth, input capacitance, delay, kickback, Vce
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
* Differential input vd around the follower level, each side behind an 18 ohm ladder tap.
* Sample n is taken at 110 ps + n x 125 ps, and the input steps for it are centred on the
* falling clock edge before, so the preamp has half a period to settle. Samples 0 to 11
* test a quarter LSB after large steps, 12 to 23 falling overdrives after -200 mV, and
* 24 to 29 hold 5 mV for the kickback.
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1 pwl(
+ 0p -12.5m 162.5p -12.5m 182.5p 12.5m 287.5p 12.5m 307.5p -200m 412.5p -200m
+ 432.5p 12.5m 537.5p 12.5m 557.5p 200m 662.5p 200m 682.5p -12.5m 787.5p -12.5m
+ 807.5p 12.5m 912.5p 12.5m 932.5p -12.5m 1037.5p -12.5m 1057.5p 200m 1162.5p 200m
+ 1182.5p 12.5m 1287.5p 12.5m 1307.5p -200m 1412.5p -200m 1432.5p -12.5m 1537.5p -12.5m
+ 1557.5p -200m 1662.5p -200m 1682.5p 5m 1787.5p 5m 1807.5p -200m 1912.5p -200m
+ 1932.5p 3m 2037.5p 3m 2057.5p -200m 2162.5p -200m 2182.5p 2m 2287.5p 2m 2307.5p -200m
+ 2412.5p -200m 2432.5p 1.5m 2537.5p 1.5m 2557.5p -200m 2662.5p -200m 2682.5p 1.2m
+ 2787.5p 1.2m 2807.5p -200m 2912.5p -200m 2932.5p 12.5m 3037.5p 12.5m 3057.5p 5m
+ 3162.5p 5m 3182.5p 5m 3287.5p 5m 3307.5p 5m 3412.5p 5m 3432.5p 5m 3537.5p 5m
+ 3557.5p 5m 3662.5p 5m 3682.5p 5m)
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rtp sp inp 18
Rtn sn inn 18

* CLOCK
* 8 GHz at the lower CML level through 50 ohm, 20 ps edges. ckp starts low, so the
* operating point and the ac analysis sit in the track phase.
Vckp ckps 0 pulse({cklo} {ckhi} 100p 20p 20p 42.5p {tck})
Vckn ckns 0 pulse({ckhi} {cklo} 100p 20p 20p 42.5p {tck})
Rckp ckps ckp 50
Rckn ckns ckn 50

* DEVICE UNDER TEST
X1 inp inn ckp ckn qp qn vcc 0 vbn pap pan comparator

* PREAMP OUTPUT ROUTE
* As in the flash ADC, without the averaging resistors.
Cwpa pap 0 12f
Cwpb pan 0 12f

* OUTPUT LOAD
* One encoder input (follower or upper-pair base, Nx=1, about 10 fF) and 100 um of wire.
Cwqp qp 0 10f
Cwqn qn 0 10f
Cep qp 0 10f
Cen qn 0 10f

.control
set wr_singlescale
let tck = 125e-12
let t0 = 110e-12

* OPERATING POINT AND VCE TABLE
op
let vce_in = v(x1.inpc) - v(x1.pe)
let vce_cascode = v(pan) - v(x1.inpc)
let v_pre_tail = v(x1.pe)
let vce_mclock = v(x1.mt) - v(x1.mtail)
let vce_mtail = v(x1.mtail) - v(x1.mte1)
let vce_stail = v(x1.stail) - v(x1.ste1)
let vce_strack = v(qn) - v(x1.st)
let i_total_ma = -i(vcc) * 1000
print vce_in vce_cascode v_pre_tail vce_mclock vce_mtail vce_stail vce_strack i_total_ma

* GAIN AND BANDWIDTH
ac dec 40 100meg 100g
let gain_lin = mag(v(pap,pan))
meas ac gain_dc find gain_lin at=100meg
let gain_3db = gain_dc / sqrt(2)
meas ac bw_raw when gain_lin=gain_3db fall=1
let bw_ghz = bw_raw / 1e9
let iin = (v(sp) - v(inp)) / 18
let cin = imag(iin) / (2 * pi * frequency * mag(v(inp) - v(cm)))
meas ac cin_raw find cin at=8e9
meas ac cin_low find cin at=1e9
let cin_pin_ff = cin_raw * 1e15
let cin_pin_1ghz_ff = cin_low * 1e15
let gain = gain_dc
print gain bw_ghz cin_pin_ff cin_pin_1ghz_ff

* OFFSET WITH THE CLOCK IN TRACK
alter vd dc=-2m
op
let pre_lo = v(pap) - v(pan)
alter vd dc=2m
op
let pre_hi = op3.v(pap) - op3.v(pan)
let offset_mv = -2 - 4 * op2.pre_lo / (pre_hi - op2.pre_lo)
print offset_mv
alter vd dc=0

* CLOCKED RUN
let tstop = t0 + 30 * tck
tran 0.25p $&tstop
wrdata comparator_tran.txt v(vd) v(ckp,ckn) v(qp,qn) v(pap,pan) v(x1.mp,x1.mn)

compose seq values (-12.5) (12.5) (-200) (12.5) (200) (-12.5) (12.5) (-12.5) (200) (12.5) (-200) (-12.5) (-200) (5) (-200) (3) (-200) (2) (-200) (1.5) (-200) (1.2) (-200) (12.5) (5) (5) (5) (5) (5) (5)
let vq_diff = v(qp) - v(qn)
let vin_diff = v(inp) - v(inn)

* DECISIONS AND DELAY
* Each decision is read 100 ps after its clock edge, and the delay runs from the clock
* crossing to the output crossing wherever the decision changes sign.
let errors = 0
let delay_max = 0
let delay_sum = 0
let ndelay = 0
let n = 1
dowhile n lt 13
  let ts = t0 + n * tck
  let tread = ts + 100e-12
  meas tran vq find vq_diff at=$&tread
  if vq * seq[n] lt 0
    let errors = errors + 1
  end
  if seq[n] * seq[n - 1] lt 0
    meas tran tq when vq_diff=0 cross=1 td=$&ts
    let d = tq - ts
    let delay_sum = delay_sum + d
    let ndelay = ndelay + 1
    if d gt delay_max
      let delay_max = d
    end
  end
  let n = n + 1
end
let decision_errors = errors
let delay_mean_ps = delay_sum / ndelay * 1e12
let delay_max_ps = delay_max * 1e12
print decision_errors delay_mean_ps delay_max_ps
let tq0 = t0 + tck
let tq1 = t0 + 12 * tck
meas tran qswing pp v(qp) from=$&tq0 to=$&tq1
print qswing

* SMALL OVERDRIVE
* A delay of -1 marks a sample that came out with the previous decision's sign.
let n = 13
dowhile n lt 24
  let ts = t0 + n * tck
  let tread = ts + 100e-12
  meas tran tq when vq_diff=0 cross=1 td=$&ts
  meas tran vq find vq_diff at=$&tread
  let overdrive_mv = seq[n]
  let delay_ps = (tq - ts) * 1e12
  if vq lt 0
    let delay_ps = -1
  end
  print overdrive_mv delay_ps
  let n = n + 2
end

* KICKBACK ONTO AN 18 OHM TAP
let tk0 = t0 + 25 * tck
let tk1 = t0 + 29 * tck
meas tran kick pp v(inp) from=$&tk0 to=$&tk1
meas tran kickd pp vin_diff from=$&tk0 to=$&tk1
let kickback_mv = kick * 1000
let kickback_diff_mv = kickd * 1000
print kickback_mv kickback_diff_mv

* TRANSIENT VCE EXTREMES
let vce_in_t = v(x1.inpc) - v(x1.pe)
let vce_casc_t = v(pan) - v(x1.inpc)
let vce_mclk_t = v(x1.mt) - v(x1.mtail)
let vce_mtail_t = v(x1.mtail) - v(x1.mte1)
let vce_stail_t = v(x1.stail) - v(x1.ste1)
let vce_mtrack_t = v(x1.mn) - v(x1.mt)
let vce_shold_t = v(qn) - v(x1.sh)
let vce_in_max = vecmax(vce_in_t)
let vce_cascode_max = vecmax(vce_casc_t)
let vce_mclock_max = vecmax(vce_mclk_t)
let vce_mtrack_max = vecmax(vce_mtrack_t)
let vce_shold_max = vecmax(vce_shold_t)
let vce_mtail_min = vecmin(vce_mtail_t)
let vce_stail_min = vecmin(vce_stail_t)
let pre_tail_min = vecmin(v(x1.pe))
print vce_in_max vce_cascode_max vce_mclock_max vce_mtrack_max vce_shold_max
print vce_mtail_min vce_stail_min pre_tail_min
.endc
.end
