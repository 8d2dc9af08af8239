* comparator memory testbench: small samples after full-scale samples of the other sign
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
* Sample n is taken at 110 ps + n x 125 ps. Two samples at -200 mV are followed by a small
* positive one, then two at +200 mV by a small negative one, so the input averages to zero
* and the self-heating of the pairs stays balanced from block to block. The operating
* point sits at zero input for the same reason. Small samples are ±1 mV (three blocks),
* ±0.5 mV (two) and ±2 mV (one).
Vcm cm 0 {vcm}
Vd vd 0 dc 0 pwl(
+ 0p 0m 162.5p 0m 182.5p -12.5m 287.5p -12.5m 307.5p -200m 537.5p -200m 557.5p 1m
+ 662.5p 1m 682.5p 200m 912.5p 200m 932.5p -1m 1037.5p -1m 1057.5p -200m 1287.5p -200m
+ 1307.5p 1m 1412.5p 1m 1432.5p 200m 1662.5p 200m 1682.5p -1m 1787.5p -1m 1807.5p -200m
+ 2037.5p -200m 2057.5p 1m 2162.5p 1m 2182.5p 200m 2412.5p 200m 2432.5p -1m 2537.5p -1m
+ 2557.5p -200m 2787.5p -200m 2807.5p 0.5m 2912.5p 0.5m 2932.5p 200m 3162.5p 200m
+ 3182.5p -0.5m 3287.5p -0.5m 3307.5p -200m 3537.5p -200m 3557.5p 0.5m 3662.5p 0.5m
+ 3682.5p 200m 3912.5p 200m 3932.5p -0.5m 4037.5p -0.5m 4057.5p -200m 4287.5p -200m
+ 4307.5p 2m 4412.5p 2m 4432.5p 200m 4662.5p 200m 4682.5p -2m 4860p -2m)
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rtp sp inp 18
Rtn sn inn 18

* CLOCK
* As in the comparator testbench.
Vckp ckps 0 pulse({cklo} {ckhi} 100p 20p 20p 42.5p {tck})
Vckn ckns 0 pulse({ckhi} {cklo} 100p 20p 20p 42.5p {tck})
Rckp ckps ckp 50
Rckn ckns ckn 50

* DEVICE UNDER TEST
X1 inp inn ckp ckn qp qn vcc 0 vbn comparator

* OUTPUT LOAD
Cwqp qp 0 10f
Cwqn qn 0 10f
Cep qp 0 10f
Cen qn 0 10f

.control
set wr_singlescale
let tck = 125e-12
let t0 = 110e-12
let nsamples = 38
let tstop = t0 + nsamples * tck
tran 0.25p $&tstop
wrdata comparator_memory_tran.txt v(vd) v(ckp,ckn) v(qp,qn) v(x1.pap,x1.pan) v(x1.mp,x1.mn)

compose seq values (0) (-12.5) (-200) (-200) (1) (200) (200) (-1) (-200) (-200) (1) (200) (200) (-1) (-200) (-200) (1) (200) (200) (-1) (-200) (-200) (0.5) (200) (200) (-0.5) (-200) (-200) (0.5) (200) (200) (-0.5) (-200) (-200) (2) (200) (200) (-2)
let vq_diff = v(qp) - v(qn)
let vm_diff = v(x1.mp) - v(x1.mn)
let vp_diff = v(x1.pap) - v(x1.pan)

* SMALL SAMPLES
* Each is read 100 ps after its clock edge. The preamp and master outputs are taken at
* the clock crossing.
let errors = 0
let n = 2
dowhile n lt nsamples
  if abs(seq[n]) lt 10
    let ts = t0 + n * tck
    let tread = ts + 100e-12
    meas tran vq find vq_diff at=$&tread
    meas tran vm find vm_diff at=$&ts
    meas tran vp find vp_diff at=$&ts
    let overdrive_mv = seq[n]
    let previous_mv = seq[n - 1]
    let preamp_mv = vp * 1000
    let master_mv = vm * 1000
    let decision = vq / abs(vq)
    print overdrive_mv previous_mv preamp_mv master_mv decision
    if vq * seq[n] lt 0
      let errors = errors + 1
    end
  end
  let n = n + 1
end
let memory_errors = errors
print memory_errors
.endc
.end
