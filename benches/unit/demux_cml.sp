demux_cml testbench
.include header.spice
.include cells.spice

* SUPPLIES AND BIAS
Vccd vccd 0 {vdd}
Vccb vccb 0 {vdd}
* Stand-in for the bias block. The unit current is 1 V over an rppd unit scaled to 0.25 mA,
* so it follows the resistor corner the way the bandgap reference does.
Vref ref 0 1
XRref ref refm 0 rppd w=1u l=1.5u
Vrefm refm 0 0
Fref vccb refc Vrefm 0.11385
XQref refc vbn refe 0 npn13G2 Nx=1
XRrefe refe 0 0 rppd w=1u l=1.5u
XQhelp vccb refc vbn 0 npn13G2 Nx=1
XRhelp vbn 0 0 rppd w=0.5u l=20u
Cvbn vbn 0 10p

* DATA
* PRBS7 at 8 Gb/s from an encoder output stand-in (0.5 mA, 600 ohm loads), driven at the
* lower level through 50 ohm with 20 ps edges, and 100 um of route.
Vsdp sdp vccb pwl(0.0p -1.15 915.0p -1.15 935.0p -0.85 1165.0p -0.85 1185.0p -1.15 1665.0p -1.15 1685.0p -0.85 1790.0p -0.85 1810.0p -1.15 1915.0p -1.15 1935.0p -0.85 2040.0p -0.85 2060.0p -1.15 2415.0p -1.15 2435.0p -0.85 2915.0p -0.85 2935.0p -1.15 3165.0p -1.15 3185.0p -0.85 3290.0p -0.85 3310.0p -1.15 3665.0p -1.15 3685.0p -0.85 3790.0p -0.85 3810.0p -1.15 3915.0p -1.15 3935.0p -0.85 4165.0p -0.85 4185.0p -1.15 4415.0p -1.15 4435.0p -0.85 4790.0p -0.85 4810.0p -1.15 4915.0p -1.15 4935.0p -0.85 5040.0p -0.85 5060.0p -1.15 5165.0p -1.15 5185.0p -0.85)
Vsdn sdn vccb pwl(0.0p -0.85 915.0p -0.85 935.0p -1.15 1165.0p -1.15 1185.0p -0.85 1665.0p -0.85 1685.0p -1.15 1790.0p -1.15 1810.0p -0.85 1915.0p -0.85 1935.0p -1.15 2040.0p -1.15 2060.0p -0.85 2415.0p -0.85 2435.0p -1.15 2915.0p -1.15 2935.0p -0.85 3165.0p -0.85 3185.0p -1.15 3290.0p -1.15 3310.0p -0.85 3665.0p -0.85 3685.0p -1.15 3790.0p -1.15 3810.0p -0.85 3915.0p -0.85 3935.0p -1.15 4165.0p -1.15 4185.0p -0.85 4415.0p -0.85 4435.0p -1.15 4790.0p -1.15 4810.0p -0.85 4915.0p -0.85 4935.0p -1.15 5040.0p -1.15 5060.0p -0.85 5165.0p -0.85 5185.0p -1.15)
Rsdp sdp ddp 50
Rsdn sdn ddn 50
XQda dn ddp dt 0 npn13G2 Nx=1
XQdb dp ddn dt 0 npn13G2 Nx=1
XQdt dt vbn de 0 npn13G2 Nx=1 m=2
XRdt de 0 0 rppd w=1u l=1.5u m=2
XRdp vccb dp 0 rppd w=1u l=2.06u
XRdn vccb dn 0 rppd w=1u l=2.06u
Cwdp dp 0 25.5f ; encoder output route, as in the lane
Cwdn dn 0 25.5f

* CLOCK
* 4 GHz through 50 ohm with 20 ps edges into emitter followers, which set the lower level
* the way the clock drivers will. The delay is altered below to sweep the sampling phase.
Vsckp sckp vccb pulse(0 -0.3 0 20p 20p 105p 250p)
Vsckn sckn vccb pulse(-0.3 0 0 20p 20p 105p 250p)
Rsckp sckp cbp 50
Rsckn sckn cbn 50
XQckp vccb cbp ckp 0 npn13G2 Nx=2
XQckn vccb cbn ckn 0 npn13G2 Nx=2
XRckp ckp 0 0 rppd w=1u l=5.5u
XRckn ckn 0 0 rppd w=1u l=5.5u
Cwckp ckp 0 10f
Cwckn ckn 0 10f

* DEVICE UNDER TEST
Xdut dp dn ckp ckn q0p q0n q1p q1n vccd 0 vbn demux_cml units=12

* LOADS
* Next-level demultiplexer inputs (units=6) on their own supply, clocks held with ckp high, and
* the lane's route to them.
Vccl vccl 0 {vdd}
Vlkh lkh vccb -0.85
Vlkl lkl vccb -1.15
Rlkh lkh lkp 50
Rlkl lkl lkn 50
Xlq0 q0p q0n lkp lkn lq00p lq00n lq01p lq01n vccl 0 vbn demux_cml units=6
Cwq0p q0p 0 10.5f
Cwq0n q0n 0 10.5f
Xlq1 q1p q1n lkp lkn lq10p lq10n lq11p lq11n vccl 0 vbn demux_cml units=6
Cwq1p q1p 0 10.5f
Cwq1n q1n 0 10.5f

.options noinit
.control
set noaskquit
compose bits values 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1
let tfirst = 9.2500e-10
let ts = 3.0000e-10
let tb = 1.2500e-10
let total_bits = 0
let errv = vector(25)*0
let tauv = vector(25)*0
let phase = 0
while phase lt 25
  let td = 100e-12 + phase*5e-12
  alter @vsckp[pulse] = [ 0 -0.3 $&td 20p 20p 105p 250p ]
  alter @vsckn[pulse] = [ -0.3 0 $&td 20p 20p 105p 250p ]
  tran 1p 5300p
  linearize
  let dt = time[1]-time[0]
  let dd = v(dp)-v(dn)
  let dck = v(ckp)-v(ckn)
  let dq0 = v(q0p)-v(q0n)
  let dq1 = v(q1p)-v(q1n)
  let tx = -1
  let tr = -1
  meas tran tx when dd=0 cross=1
  meas tran tr when dck=0 rise=2
  if tx lt 0
    echo data crossing not found
    quit 1
  end
  if tr lt 0
    echo clock crossing not found
    quit 1
  end
  let ddel = tx - tfirst
  let tau = (tr - ts - ddel) - tb*floor((tr - ts - ddel)/tb) - tb/2
  let errors = 0
  let n = 1
  while n lt 19
    let rn = tr + n*2*tb
    let k0 = floor((rn - ts - ddel)/tb)
    let k1 = floor((rn - tb - ts - ddel)/tb)
    let is = floor((rn + 150e-12)/dt)
    if k0 lt 40
      if (dq0[is] gt 0) ne bits[k0]
        let errors = errors + 1
      end
      if (dq1[is] gt 0) ne bits[k1]
        let errors = errors + 1
      end
      let total_bits = total_bits + 2
    end
    let n = n + 1
  end
  let tau_ps = tau*1e12
  let errv[phase] = errors
  let tauv[phase] = tau
  echo phase $&tau_ps errors $&errors
  let phase = phase + 1
end

* WINDOW
* Longest circular run of passing phases, then placed so that it holds the bit centre.
let best = 0
let bstart = 0
let k = 0
while k lt 25
  let len = 0
  while len lt 25
    if errv[(k+len) - 25*floor((k+len)/25)] gt 0
      break
    end
    let len = len + 1
  end
  if len gt best
    let best = len
    let bstart = k
  end
  let k = k + 1
end
if best eq 0
  echo no passing phase
  quit 1
end
let tau_lo = tauv[bstart]
let tau_hi = tau_lo + (best-1)*5e-12
if (tau_lo + tau_hi)/2 gt tb/2
  let tau_lo = tau_lo - tb
  let tau_hi = tau_hi - tb
end
* With every phase passing, the failing region is narrower than one step and the
* window is reported as the whole UI.
if best eq 25
  let tau_lo = -tb/2
  let tau_hi = tb/2
end
let setup_margin_ps = -tau_lo*1e12
let hold_margin_ps = tau_hi*1e12
let setup_time_ps = (tau_lo + tb/2)*1e12
let hold_time_ps = (tb/2 - tau_hi)*1e12
let window_ps = (tau_hi - tau_lo)*1e12
echo total_bits = $&total_bits
echo setup_margin_ps = $&setup_margin_ps
echo hold_margin_ps = $&hold_margin_ps
echo setup_time_ps = $&setup_time_ps
echo hold_time_ps = $&hold_time_ps
echo window_ps = $&window_ps

* HEADROOM AT THE CENTRE PHASE
alter @vsckp[pulse] = [ 0 -0.3 110p 20p 20p 105p 250p ]
alter @vsckn[pulse] = [ -0.3 0 110p 20p 20p 105p 250p ]
tran 1p 5300p
let dq0 = v(q0p)-v(q0n)
let icc_ma = -mean(i(vccd))*1e3
let icc_next_ma = -mean(i(vccl))*1e3/2
let swing_v = vecmax(dq0)/2 - vecmin(dq0)/2
let vce_max = 0
let vce_tail_min = 10
let vce_switch_min = 10
let vce = v(xdut.a1n)-v(xdut.a1s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqda1a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a1p)-v(xdut.a1s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqda1b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a1n)-v(xdut.a1h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqha1a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a1p)-v(xdut.a1h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqha1b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a1s)-v(xdut.a1t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqca1a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a1h)-v(xdut.a1t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqca1b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a1t)-v(xdut.a1e)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqta1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(q0n)-v(xdut.a2s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqda2a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(q0p)-v(xdut.a2s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqda2b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(q0n)-v(xdut.a2h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqha2a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(q0p)-v(xdut.a2h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqha2b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a2s)-v(xdut.a2t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqca2a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a2h)-v(xdut.a2t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqca2b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.a2t)-v(xdut.a2e)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqta2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xdut.b1n)-v(xdut.b1s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqdb1a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b1p)-v(xdut.b1s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqdb1b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b1n)-v(xdut.b1h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqhb1a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b1p)-v(xdut.b1h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqhb1b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b1s)-v(xdut.b1t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcb1a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b1h)-v(xdut.b1t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcb1b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b1t)-v(xdut.b1e)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqtb1 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(xdut.b2n)-v(xdut.b2s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqdb2a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b2p)-v(xdut.b2s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqdb2b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b2n)-v(xdut.b2h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqhb2a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b2p)-v(xdut.b2h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqhb2b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b2s)-v(xdut.b2t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcb2a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b2h)-v(xdut.b2t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcb2b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b2t)-v(xdut.b2e)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqtb2 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
let vce = v(q1n)-v(xdut.b3s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqdb3a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(q1p)-v(xdut.b3s)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqdb3b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(q1n)-v(xdut.b3h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqhb3a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(q1p)-v(xdut.b3h)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqhb3b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b3s)-v(xdut.b3t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcb3a $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b3h)-v(xdut.b3t)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqcb3b $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_switch_min
  let vce_switch_min = lo
end
let vce = v(xdut.b3t)-v(xdut.b3e)
let hi = vecmax(vce)
let lo = vecmin(vce)
echo xqtb3 $&lo $&hi
if hi gt vce_max
  let vce_max = hi
end
if lo lt vce_tail_min
  let vce_tail_min = lo
end
echo icc_ma = $&icc_ma
echo icc_next_ma = $&icc_next_ma
echo swing_v = $&swing_v
echo vce_max = $&vce_max
echo vce_tail_min = $&vce_tail_min
echo vce_switch_min = $&vce_switch_min
.endc
.end
