encoder testbench
.include header.spice
.include cells.spice

* SUPPLIES AND BIAS
Vcce vcce 0 {vdd}
Vccb vccb 0 {vdd}
* Stand-in for the bias block. The unit current is 1 V over an rppd unit scaled to 0.25 mA,
* so it follows the resistor corner the way the bandgap reference does.
Vref ref 0 1
XRref ref refm 0 rppd w=1u l=1.5u
Vrefm refm 0 0
Fref vccb refc Vrefm 0.11385
XQref refc vbn refe 0 npn13G2 Nx=1
XQhelp vccb refc vbn 0 npn13G2 Nx=1
XRhelp vbn 0 0 rppd w=0.5u l=20u
XRrefe refe 0 0 rppd w=1u l=1.5u
Cvbn vbn 0 10p

* COMPARATOR STAND-INS
* Each thermometer input comes from a 0.5 mA CML stage with 600 ohm loads, the comparator's
* output level and impedance, driven at the lower level through 50 ohm with 20 ps edges.
Vs1p s1p vccb pwl(0p -1.15 200p -1.15 220p -0.85 1825p -0.85 1845p -1.15 2700p -1.15 2720p -0.85 3325p -0.85 3345p -1.15 3450p -1.15 3470p -0.85 3950p -0.85 3970p -1.15 4075p -1.15 4095p -0.85 4575p -0.85 4595p -1.15 4700p -1.15 4720p -0.85 5200p -0.85 5220p -1.15 5325p -1.15 5345p -0.85 5825p -0.85 5845p -1.15 5950p -1.15 5970p -0.85 6450p -0.85 6470p -1.15 6575p -1.15 6595p -0.85)
Vs1n s1n vccb pwl(0p -0.85 200p -0.85 220p -1.15 1825p -1.15 1845p -0.85 2700p -0.85 2720p -1.15 3325p -1.15 3345p -0.85 3450p -0.85 3470p -1.15 3950p -1.15 3970p -0.85 4075p -0.85 4095p -1.15 4575p -1.15 4595p -0.85 4700p -0.85 4720p -1.15 5200p -1.15 5220p -0.85 5325p -0.85 5345p -1.15 5825p -1.15 5845p -0.85 5950p -0.85 5970p -1.15 6450p -1.15 6470p -0.85 6575p -0.85 6595p -1.15)
Rs1p s1p d1p 50
Rs1n s1n d1n 50
XQd1a t1n d1p d1t 0 npn13G2 Nx=1
XQd1b t1p d1n d1t 0 npn13G2 Nx=1
XQd1t d1t vbn d1e 0 npn13G2 Nx=1 m=2
XRd1t d1e 0 0 rppd w=1u l=1.5u m=2
XRd1p vccb t1p 0 rppd w=1u l=2.06u
XRd1n vccb t1n 0 rppd w=1u l=2.06u
Cwt1p t1p 0 5f
Cwt1n t1n 0 5f
Vs2p s2p vccb pwl(0p -1.15 325p -1.15 345p -0.85 1700p -0.85 1720p -1.15 1950p -1.15 1970p -0.85 2075p -0.85 2095p -1.15 3325p -1.15 3345p -0.85 4075p -0.85 4095p -1.15 4200p -1.15 4220p -0.85 4700p -0.85 4720p -1.15 4825p -1.15 4845p -0.85 5325p -0.85 5345p -1.15 5450p -1.15 5470p -0.85 5950p -0.85 5970p -1.15 6075p -1.15 6095p -0.85 6575p -0.85 6595p -1.15 6700p -1.15 6720p -0.85)
Vs2n s2n vccb pwl(0p -0.85 325p -0.85 345p -1.15 1700p -1.15 1720p -0.85 1950p -0.85 1970p -1.15 2075p -1.15 2095p -0.85 3325p -0.85 3345p -1.15 4075p -1.15 4095p -0.85 4200p -0.85 4220p -1.15 4700p -1.15 4720p -0.85 4825p -0.85 4845p -1.15 5325p -1.15 5345p -0.85 5450p -0.85 5470p -1.15 5950p -1.15 5970p -0.85 6075p -0.85 6095p -1.15 6575p -1.15 6595p -0.85 6700p -0.85 6720p -1.15)
Rs2p s2p d2p 50
Rs2n s2n d2n 50
XQd2a t2n d2p d2t 0 npn13G2 Nx=1
XQd2b t2p d2n d2t 0 npn13G2 Nx=1
XQd2t d2t vbn d2e 0 npn13G2 Nx=1 m=2
XRd2t d2e 0 0 rppd w=1u l=1.5u m=2
XRd2p vccb t2p 0 rppd w=1u l=2.06u
XRd2n vccb t2n 0 rppd w=1u l=2.06u
Cwt2p t2p 0 5f
Cwt2n t2n 0 5f
Vs3p s3p vccb pwl(0p -1.15 450p -1.15 470p -0.85 1575p -0.85 1595p -1.15 2075p -1.15 2095p -0.85 2200p -0.85 2220p -1.15 2700p -1.15 2720p -0.85 2825p -0.85 2845p -1.15 3950p -1.15 3970p -0.85 4825p -0.85 4845p -1.15 4950p -1.15 4970p -0.85 5450p -0.85 5470p -1.15 5575p -1.15 5595p -0.85 6075p -0.85 6095p -1.15 6200p -1.15 6220p -0.85 6700p -0.85 6720p -1.15 6825p -1.15 6845p -0.85)
Vs3n s3n vccb pwl(0p -0.85 450p -0.85 470p -1.15 1575p -1.15 1595p -0.85 2075p -0.85 2095p -1.15 2200p -1.15 2220p -0.85 2700p -0.85 2720p -1.15 2825p -1.15 2845p -0.85 3950p -0.85 3970p -1.15 4825p -1.15 4845p -0.85 4950p -0.85 4970p -1.15 5450p -1.15 5470p -0.85 5575p -0.85 5595p -1.15 6075p -1.15 6095p -0.85 6200p -0.85 6220p -1.15 6700p -1.15 6720p -0.85 6825p -0.85 6845p -1.15)
Rs3p s3p d3p 50
Rs3n s3n d3n 50
XQd3a t3n d3p d3t 0 npn13G2 Nx=1
XQd3b t3p d3n d3t 0 npn13G2 Nx=1
XQd3t d3t vbn d3e 0 npn13G2 Nx=1 m=2
XRd3t d3e 0 0 rppd w=1u l=1.5u m=2
XRd3p vccb t3p 0 rppd w=1u l=2.06u
XRd3n vccb t3n 0 rppd w=1u l=2.06u
Cwt3p t3p 0 5f
Cwt3n t3n 0 5f
Vs4p s4p vccb pwl(0p -1.15 575p -1.15 595p -0.85 1450p -0.85 1470p -1.15 2200p -1.15 2220p -0.85 2325p -0.85 2345p -1.15 2825p -1.15 2845p -0.85 2950p -0.85 2970p -1.15 3450p -1.15 3470p -0.85 3575p -0.85 3595p -1.15 4575p -1.15 4595p -0.85 5575p -0.85 5595p -1.15 5700p -1.15 5720p -0.85 6200p -0.85 6220p -1.15 6325p -1.15 6345p -0.85 6825p -0.85 6845p -1.15 6950p -1.15 6970p -0.85)
Vs4n s4n vccb pwl(0p -0.85 575p -0.85 595p -1.15 1450p -1.15 1470p -0.85 2200p -0.85 2220p -1.15 2325p -1.15 2345p -0.85 2825p -0.85 2845p -1.15 2950p -1.15 2970p -0.85 3450p -0.85 3470p -1.15 3575p -1.15 3595p -0.85 4575p -0.85 4595p -1.15 5575p -1.15 5595p -0.85 5700p -0.85 5720p -1.15 6200p -1.15 6220p -0.85 6325p -0.85 6345p -1.15 6825p -1.15 6845p -0.85 6950p -0.85 6970p -1.15)
Rs4p s4p d4p 50
Rs4n s4n d4n 50
XQd4a t4n d4p d4t 0 npn13G2 Nx=1
XQd4b t4p d4n d4t 0 npn13G2 Nx=1
XQd4t d4t vbn d4e 0 npn13G2 Nx=1 m=2
XRd4t d4e 0 0 rppd w=1u l=1.5u m=2
XRd4p vccb t4p 0 rppd w=1u l=2.06u
XRd4n vccb t4n 0 rppd w=1u l=2.06u
Cwt4p t4p 0 5f
Cwt4n t4n 0 5f
Vs5p s5p vccb pwl(0p -1.15 700p -1.15 720p -0.85 1325p -0.85 1345p -1.15 2325p -1.15 2345p -0.85 2450p -0.85 2470p -1.15 2950p -1.15 2970p -0.85 3075p -0.85 3095p -1.15 3575p -1.15 3595p -0.85 3700p -0.85 3720p -1.15 4200p -1.15 4220p -0.85 4325p -0.85 4345p -1.15 5200p -1.15 5220p -0.85 6325p -0.85 6345p -1.15 6450p -1.15 6470p -0.85 6950p -0.85 6970p -1.15 7075p -1.15 7095p -0.85)
Vs5n s5n vccb pwl(0p -0.85 700p -0.85 720p -1.15 1325p -1.15 1345p -0.85 2325p -0.85 2345p -1.15 2450p -1.15 2470p -0.85 2950p -0.85 2970p -1.15 3075p -1.15 3095p -0.85 3575p -0.85 3595p -1.15 3700p -1.15 3720p -0.85 4200p -0.85 4220p -1.15 4325p -1.15 4345p -0.85 5200p -0.85 5220p -1.15 6325p -1.15 6345p -0.85 6450p -0.85 6470p -1.15 6950p -1.15 6970p -0.85 7075p -0.85 7095p -1.15)
Rs5p s5p d5p 50
Rs5n s5n d5n 50
XQd5a t5n d5p d5t 0 npn13G2 Nx=1
XQd5b t5p d5n d5t 0 npn13G2 Nx=1
XQd5t d5t vbn d5e 0 npn13G2 Nx=1 m=2
XRd5t d5e 0 0 rppd w=1u l=1.5u m=2
XRd5p vccb t5p 0 rppd w=1u l=2.06u
XRd5n vccb t5n 0 rppd w=1u l=2.06u
Cwt5p t5p 0 5f
Cwt5n t5n 0 5f
Vs6p s6p vccb pwl(0p -1.15 825p -1.15 845p -0.85 1200p -0.85 1220p -1.15 2450p -1.15 2470p -0.85 2575p -0.85 2595p -1.15 3075p -1.15 3095p -0.85 3200p -0.85 3220p -1.15 3700p -1.15 3720p -0.85 3825p -0.85 3845p -1.15 4325p -1.15 4345p -0.85 4450p -0.85 4470p -1.15 4950p -1.15 4970p -0.85 5075p -0.85 5095p -1.15 5825p -1.15 5845p -0.85 7075p -0.85 7095p -1.15)
Vs6n s6n vccb pwl(0p -0.85 825p -0.85 845p -1.15 1200p -1.15 1220p -0.85 2450p -0.85 2470p -1.15 2575p -1.15 2595p -0.85 3075p -0.85 3095p -1.15 3200p -1.15 3220p -0.85 3700p -0.85 3720p -1.15 3825p -1.15 3845p -0.85 4325p -0.85 4345p -1.15 4450p -1.15 4470p -0.85 4950p -0.85 4970p -1.15 5075p -1.15 5095p -0.85 5825p -0.85 5845p -1.15 7075p -1.15 7095p -0.85)
Rs6p s6p d6p 50
Rs6n s6n d6n 50
XQd6a t6n d6p d6t 0 npn13G2 Nx=1
XQd6b t6p d6n d6t 0 npn13G2 Nx=1
XQd6t d6t vbn d6e 0 npn13G2 Nx=1 m=2
XRd6t d6e 0 0 rppd w=1u l=1.5u m=2
XRd6p vccb t6p 0 rppd w=1u l=2.06u
XRd6n vccb t6n 0 rppd w=1u l=2.06u
Cwt6p t6p 0 5f
Cwt6n t6n 0 5f
Vs7p s7p vccb pwl(0p -1.15 950p -1.15 970p -0.85 1075p -0.85 1095p -1.15 2575p -1.15 2595p -0.85 2700p -0.85 2720p -1.15 3200p -1.15 3220p -0.85 3325p -0.85 3345p -1.15 3825p -1.15 3845p -0.85 3950p -0.85 3970p -1.15 4450p -1.15 4470p -0.85 4575p -0.85 4595p -1.15 5075p -1.15 5095p -0.85 5200p -0.85 5220p -1.15 5700p -1.15 5720p -0.85 5825p -0.85 5845p -1.15 6450p -1.15 6470p -0.85)
Vs7n s7n vccb pwl(0p -0.85 950p -0.85 970p -1.15 1075p -1.15 1095p -0.85 2575p -0.85 2595p -1.15 2700p -1.15 2720p -0.85 3200p -0.85 3220p -1.15 3325p -1.15 3345p -0.85 3825p -0.85 3845p -1.15 3950p -1.15 3970p -0.85 4450p -0.85 4470p -1.15 4575p -1.15 4595p -0.85 5075p -0.85 5095p -1.15 5200p -1.15 5220p -0.85 5700p -0.85 5720p -1.15 5825p -1.15 5845p -0.85 6450p -0.85 6470p -1.15)
Rs7p s7p d7p 50
Rs7n s7n d7n 50
XQd7a t7n d7p d7t 0 npn13G2 Nx=1
XQd7b t7p d7n d7t 0 npn13G2 Nx=1
XQd7t d7t vbn d7e 0 npn13G2 Nx=1 m=2
XRd7t d7e 0 0 rppd w=1u l=1.5u m=2
XRd7p vccb t7p 0 rppd w=1u l=2.06u
XRd7n vccb t7n 0 rppd w=1u l=2.06u
Cwt7p t7p 0 5f
Cwt7n t7n 0 5f

* DEVICE UNDER TEST
Xenc t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n b0p b0n b1p b1n b2p b2n vcce 0 vbn encoder

* LOADS
* Each output drives a replica demultiplexer input (clock held with ckp high, so the
* odd-path input latch is transparent) and 100 um of route.
Vckh ckh vccb -0.85
Vckl ckl vccb -1.15
Rckh ckh rkp 50
Rckl ckl rkn 50
Xld0 b0p b0n rkp rkn l00p l00n l01p l01n vccb 0 vbn demux_cml units=12
Cwb0p b0p 0 10f
Cwb0n b0n 0 10f
Xld1 b1p b1n rkp rkn l10p l10n l11p l11n vccb 0 vbn demux_cml units=12
Cwb1p b1p 0 10f
Cwb1n b1n 0 10f
Xld2 b2p b2n rkp rkn l20p l20n l21p l21n vccb 0 vbn demux_cml units=12
Cwb2p b2p 0 10f
Cwb2n b2n 0 10f

.options noinit
.control
set noaskquit
tran 0.25p 7325p
let icc_ma = -mean(i(vcce))*1e3
print icc_ma
linearize

* EXPECTED CODES
compose kind values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose eb2 values 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 1 1 1 1 0 1 1 1 1 0 1 1
compose eb1 values 0 0 1 1 0 0 1 1 1 0 0 1 1 0 0 1 0 1 0 0 0 0 1 0 0 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 1 1 0 1 1 1 1 0 1 0
compose eb0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 0 0 0 1 1 1 1 1 0 1 0 1 0 0 0 1 0 1 1 1 0 1 0 1 0 0 0 0 0 1 1 1 1 0 0 1 0
compose step values 0 1 2 3 4 5 6 7 7 6 5 4 3 2 1 2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0

let dt = time[1]-time[0]
let db2 = v(b2p)-v(b2n)
let db1 = v(b1p)-v(b1n)
let db0 = v(b0p)-v(b0n)
let dt1 = v(t1p)-v(t1n)
let dt2 = v(t2p)-v(t2n)
let dt3 = v(t3p)-v(t3n)
let dt4 = v(t4p)-v(t4n)
let dt5 = v(t5p)-v(t5n)
let dt6 = v(t6p)-v(t6n)
let dt7 = v(t7p)-v(t7n)
let errors = 0
let checked = 0
let dmax = 0
let vmax = 0
let dmin = 1
let vallmax = 0
let n = 1
while n lt 57
  let ts = 2.0000e-10 + (n-1)*1.2500e-10
  let i0 = floor(ts/dt)
  let iend = floor((ts+1.2500e-10)/dt) - 1
  let idx = vector(iend-i0+1)
  let ein = ts + 10e-12
  let sk = step[n]
  if sk gt 0
    let ws = v(t1p)[i0,iend]*0
    if sk = 1
      let ws = dt1[i0,iend]
    end
    if sk = 2
      let ws = dt2[i0,iend]
    end
    if sk = 3
      let ws = dt3[i0,iend]
    end
    if sk = 4
      let ws = dt4[i0,iend]
    end
    if sk = 5
      let ws = dt5[i0,iend]
    end
    if sk = 6
      let ws = dt6[i0,iend]
    end
    if sk = 7
      let ws = dt7[i0,iend]
    end
    let sgn = 2*(ws[length(ws)-1] gt 0) - 1
    let ok = sgn*ws gt 0
    let ein = time[i0 + vecmin(idx + (1-ok)*1e9)]
  end
  let tlast = 0
  let tvalid = 0
  let s = 2*eb2[n]-1
  let w = s*db2[i0,iend]
  if w[length(w)-1] lt 0.15
    let errors = errors + 1
    echo code error segment $&n output b2
  end
  let tz = time[i0 + vecmax(idx*(w lt 0))] - ein
  let tv = time[i0 + vecmax(idx*(w lt 0.15))] - ein
  let vb2 = tv*1e12
  if tz gt tlast
    let tlast = tz
  end
  if tv gt tvalid
    let tvalid = tv
  end
  let s = 2*eb1[n]-1
  let w = s*db1[i0,iend]
  if w[length(w)-1] lt 0.15
    let errors = errors + 1
    echo code error segment $&n output b1
  end
  let tz = time[i0 + vecmax(idx*(w lt 0))] - ein
  let tv = time[i0 + vecmax(idx*(w lt 0.15))] - ein
  let vb1 = tv*1e12
  if tz gt tlast
    let tlast = tz
  end
  if tv gt tvalid
    let tvalid = tv
  end
  let s = 2*eb0[n]-1
  let w = s*db0[i0,iend]
  if w[length(w)-1] lt 0.15
    let errors = errors + 1
    echo code error segment $&n output b0
  end
  let tz = time[i0 + vecmax(idx*(w lt 0))] - ein
  let tv = time[i0 + vecmax(idx*(w lt 0.15))] - ein
  let vb0 = tv*1e12
  if tz gt tlast
    let tlast = tz
  end
  if tv gt tvalid
    let tvalid = tv
  end
  let tlast_ps = tlast*1e12
  let tvalid_ps = tvalid*1e12
  echo segment $&n input $&sk delay $&tlast_ps valid $&tvalid_ps b2 $&vb2 b1 $&vb1 b0 $&vb0
  let checked = checked + 1
  if sk gt 0
    if tlast gt dmax
      let dmax = tlast
    end
    if tvalid gt vmax
      let vmax = tvalid
    end
  end
  if tvalid gt vallmax
    let vallmax = tvalid
  end
  let n = n + 1
end
let delay_worst_ps = dmax*1e12
let valid_worst_ps = vmax*1e12
let valid_worst_all_ps = vallmax*1e12
let code_errors = errors
let codes_checked = checked
print codes_checked code_errors delay_worst_ps valid_worst_ps valid_worst_all_ps

* HEADROOM
let vce_max = 0
let vce_tail_min = 10
let vce_switch_min = 10
let vce = v(vcce)-v(xenc.t3sp)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqf3p $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.t3sn)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqf3n $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.t4sp)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqf4p $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.t4sn)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqf4n $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.t6sp)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqf6p $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.t6sn)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqf6n $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.t7sp)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqf7p $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.t7sn)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqf7n $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g1p)-v(xenc.g1k)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg1k $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g1k)-v(xenc.g1t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg1a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g1u)-v(xenc.g1t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg1b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g1n)-v(xenc.g1u)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg1c $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g1p)-v(xenc.g1u)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg1d $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g1t)-v(xenc.g1e1)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg1t1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.g1t)-v(xenc.g1e2)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg1t2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.ap)-v(xenc.ak)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqak $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.ak)-v(xenc.at)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqaa $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.au)-v(xenc.at)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqab $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.an)-v(xenc.au)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqac $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.ap)-v(xenc.au)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqad $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.at)-v(xenc.ae1)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqat1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.at)-v(xenc.ae2)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqat2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.cp)-v(xenc.ck)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqck $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.ck)-v(xenc.ct)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqca $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.cu)-v(xenc.ct)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcb $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.cn)-v(xenc.cu)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcc $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.cp)-v(xenc.cu)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcd $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.ct)-v(xenc.ce1)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqct1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.ct)-v(xenc.ce2)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqct2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(vcce)-v(xenc.csp)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqfcp $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.csn)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqfcn $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g0n)-v(xenc.g0k)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg0k $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g0k)-v(xenc.g0t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg0a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g0u)-v(xenc.g0t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg0b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g0n)-v(xenc.g0u)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg0c $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g0p)-v(xenc.g0u)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg0d $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.g0t)-v(xenc.g0e1)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg0t1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.g0t)-v(xenc.g0e2)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqg0t2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(vcce)-v(xenc.g0sp)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqfgp $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(vcce)-v(xenc.g0sn)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqfgn $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.b1u)-v(xenc.b1t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.b1v)-v(xenc.b1t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b1p)-v(xenc.b1u)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1c $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b1n)-v(xenc.b1u)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1d $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b1n)-v(xenc.b1v)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1e $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b1p)-v(xenc.b1v)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1f $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.b1t)-v(xenc.b1e1)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1t1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.b1t)-v(xenc.b1e2)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1t2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.b1t)-v(xenc.b1e3)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb1t3 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.b0u)-v(xenc.b0t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.b0v)-v(xenc.b0t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b0p)-v(xenc.b0u)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0c $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b0n)-v(xenc.b0u)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0d $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b0n)-v(xenc.b0v)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0e $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b0p)-v(xenc.b0v)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0f $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.b0t)-v(xenc.b0e1)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0t1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.b0t)-v(xenc.b0e2)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0t2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.b0t)-v(xenc.b0e3)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb0t3 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(b2n)-v(xenc.b2kn)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb2c $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(b2p)-v(xenc.b2kp)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb2d $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.b2kn)-v(xenc.b2t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb2a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.b2kp)-v(xenc.b2t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb2b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xenc.b2t)-v(xenc.b2e1)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb2t1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xenc.b2t)-v(xenc.b2e2)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqb2t2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
print vce_max vce_tail_min vce_switch_min
.endc
.end
