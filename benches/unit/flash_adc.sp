* flash_adc testbench: ladder, tap delay, codes and clocked thresholds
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
* Sample n is taken at 110 ps + n x 125 ps. Samples 0 to 31 step through every code, each
* held for two samples because a full-scale step through 50 ohm into the ADC's input
* capacitance does not settle within one. The second sample of each pair is checked,
* and then each threshold gets a staircase of 1 mV steps from 5 mV below to 5 mV above and
* back down, each after a 7 mV lead-in step.
* The input starts from zero, because with full scale at t = 0 the transient's operating point
* fails (gmin and source stepping) while the plain operating point converges.
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1 pwl(
+ 0p 0 20p -175m 287.5p -175m 307.5p 175m 537.5p 175m 557.5p -125m 787.5p -125m 807.5p 125m
+ 1037.5p 125m 1057.5p -75m 1287.5p -75m 1307.5p 75m 1537.5p 75m 1557.5p -25m
+ 1787.5p -25m 1807.5p 25m 2287.5p 25m 2307.5p -25m 2537.5p -25m 2557.5p 75m
+ 2787.5p 75m 2807.5p -75m 3037.5p -75m 3057.5p 125m 3287.5p 125m 3307.5p -125m
+ 3537.5p -125m 3557.5p 175m 3787.5p 175m 3807.5p -175m 4037.5p -175m 4057.5p -157m
+ 4162.5p -157m 4182.5p -155m 4287.5p -155m 4307.5p -154m 4412.5p -154m 4432.5p -153m
+ 4537.5p -153m 4557.5p -152m 4662.5p -152m 4682.5p -151m 4787.5p -151m 4807.5p -150m
+ 4912.5p -150m 4932.5p -149m 5037.5p -149m 5057.5p -148m 5162.5p -148m 5182.5p -147m
+ 5287.5p -147m 5307.5p -146m 5412.5p -146m 5432.5p -145m 5537.5p -145m 5557.5p -143m
+ 5662.5p -143m 5682.5p -145m 5787.5p -145m 5807.5p -146m 5912.5p -146m 5932.5p -147m
+ 6037.5p -147m 6057.5p -148m 6162.5p -148m 6182.5p -149m 6287.5p -149m 6307.5p -150m
+ 6412.5p -150m 6432.5p -151m 6537.5p -151m 6557.5p -152m 6662.5p -152m 6682.5p -153m
+ 6787.5p -153m 6807.5p -154m 6912.5p -154m 6932.5p -155m 7037.5p -155m 7057.5p -107m
+ 7162.5p -107m 7182.5p -105m 7287.5p -105m 7307.5p -104m 7412.5p -104m 7432.5p -103m
+ 7537.5p -103m 7557.5p -102m 7662.5p -102m 7682.5p -101m 7787.5p -101m 7807.5p -100m
+ 7912.5p -100m 7932.5p -99m 8037.5p -99m 8057.5p -98m 8162.5p -98m 8182.5p -97m
+ 8287.5p -97m 8307.5p -96m 8412.5p -96m 8432.5p -95m 8537.5p -95m 8557.5p -93m
+ 8662.5p -93m 8682.5p -95m 8787.5p -95m 8807.5p -96m 8912.5p -96m 8932.5p -97m
+ 9037.5p -97m 9057.5p -98m 9162.5p -98m 9182.5p -99m 9287.5p -99m 9307.5p -100m
+ 9412.5p -100m 9432.5p -101m 9537.5p -101m 9557.5p -102m 9662.5p -102m 9682.5p -103m
+ 9787.5p -103m 9807.5p -104m 9912.5p -104m 9932.5p -105m 10037.5p -105m 10057.5p -57m
+ 10162.5p -57m 10182.5p -55m 10287.5p -55m 10307.5p -54m 10412.5p -54m 10432.5p -53m
+ 10537.5p -53m 10557.5p -52m 10662.5p -52m 10682.5p -51m 10787.5p -51m 10807.5p -50m
+ 10912.5p -50m 10932.5p -49m 11037.5p -49m 11057.5p -48m 11162.5p -48m 11182.5p -47m
+ 11287.5p -47m 11307.5p -46m 11412.5p -46m 11432.5p -45m 11537.5p -45m 11557.5p -43m
+ 11662.5p -43m 11682.5p -45m 11787.5p -45m 11807.5p -46m 11912.5p -46m 11932.5p -47m
+ 12037.5p -47m 12057.5p -48m 12162.5p -48m 12182.5p -49m 12287.5p -49m 12307.5p -50m
+ 12412.5p -50m 12432.5p -51m 12537.5p -51m 12557.5p -52m 12662.5p -52m 12682.5p -53m
+ 12787.5p -53m 12807.5p -54m 12912.5p -54m 12932.5p -55m 13037.5p -55m 13057.5p -7m
+ 13162.5p -7m 13182.5p -5m 13287.5p -5m 13307.5p -4m 13412.5p -4m 13432.5p -3m
+ 13537.5p -3m 13557.5p -2m 13662.5p -2m 13682.5p -1m 13787.5p -1m 13807.5p 0m
+ 13912.5p 0m 13932.5p 1m 14037.5p 1m 14057.5p 2m 14162.5p 2m 14182.5p 3m 14287.5p 3m
+ 14307.5p 4m 14412.5p 4m 14432.5p 5m 14537.5p 5m 14557.5p 7m 14662.5p 7m 14682.5p 5m
+ 14787.5p 5m 14807.5p 4m 14912.5p 4m 14932.5p 3m 15037.5p 3m 15057.5p 2m 15162.5p 2m
+ 15182.5p 1m 15287.5p 1m 15307.5p 0m 15412.5p 0m 15432.5p -1m 15537.5p -1m
+ 15557.5p -2m 15662.5p -2m 15682.5p -3m 15787.5p -3m 15807.5p -4m 15912.5p -4m
+ 15932.5p -5m 16037.5p -5m 16057.5p 43m 16162.5p 43m 16182.5p 45m 16287.5p 45m
+ 16307.5p 46m 16412.5p 46m 16432.5p 47m 16537.5p 47m 16557.5p 48m 16662.5p 48m
+ 16682.5p 49m 16787.5p 49m 16807.5p 50m 16912.5p 50m 16932.5p 51m 17037.5p 51m
+ 17057.5p 52m 17162.5p 52m 17182.5p 53m 17287.5p 53m 17307.5p 54m 17412.5p 54m
+ 17432.5p 55m 17537.5p 55m 17557.5p 57m 17662.5p 57m 17682.5p 55m 17787.5p 55m
+ 17807.5p 54m 17912.5p 54m 17932.5p 53m 18037.5p 53m 18057.5p 52m 18162.5p 52m
+ 18182.5p 51m 18287.5p 51m 18307.5p 50m 18412.5p 50m 18432.5p 49m 18537.5p 49m
+ 18557.5p 48m 18662.5p 48m 18682.5p 47m 18787.5p 47m 18807.5p 46m 18912.5p 46m
+ 18932.5p 45m 19037.5p 45m 19057.5p 93m 19162.5p 93m 19182.5p 95m 19287.5p 95m
+ 19307.5p 96m 19412.5p 96m 19432.5p 97m 19537.5p 97m 19557.5p 98m 19662.5p 98m
+ 19682.5p 99m 19787.5p 99m 19807.5p 100m 19912.5p 100m 19932.5p 101m 20037.5p 101m
+ 20057.5p 102m 20162.5p 102m 20182.5p 103m 20287.5p 103m 20307.5p 104m 20412.5p 104m
+ 20432.5p 105m 20537.5p 105m 20557.5p 107m 20662.5p 107m 20682.5p 105m 20787.5p 105m
+ 20807.5p 104m 20912.5p 104m 20932.5p 103m 21037.5p 103m 21057.5p 102m 21162.5p 102m
+ 21182.5p 101m 21287.5p 101m 21307.5p 100m 21412.5p 100m 21432.5p 99m 21537.5p 99m
+ 21557.5p 98m 21662.5p 98m 21682.5p 97m 21787.5p 97m 21807.5p 96m 21912.5p 96m
+ 21932.5p 95m 22037.5p 95m 22057.5p 143m 22162.5p 143m 22182.5p 145m 22287.5p 145m
+ 22307.5p 146m 22412.5p 146m 22432.5p 147m 22537.5p 147m 22557.5p 148m 22662.5p 148m
+ 22682.5p 149m 22787.5p 149m 22807.5p 150m 22912.5p 150m 22932.5p 151m 23037.5p 151m
+ 23057.5p 152m 23162.5p 152m 23182.5p 153m 23287.5p 153m 23307.5p 154m 23412.5p 154m
+ 23432.5p 155m 23537.5p 155m 23557.5p 157m 23662.5p 157m 23682.5p 155m 23787.5p 155m
+ 23807.5p 154m 23912.5p 154m 23932.5p 153m 24037.5p 153m 24057.5p 152m 24162.5p 152m
+ 24182.5p 151m 24287.5p 151m 24307.5p 150m 24412.5p 150m 24432.5p 149m 24537.5p 149m
+ 24557.5p 148m 24662.5p 148m 24682.5p 147m 24787.5p 147m 24807.5p 146m 24912.5p 146m
+ 24932.5p 145m)
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp inp 50
Rsn sn inn 50

* CLOCK
* The clock starts at its common mode and reaches its low level in 40 ps, so the spine's
* coupling capacitors start at their running charge. Started at the low level they left the
* spine swinging from balance to one side for the first nanosecond, and the first codes failed.
Vckp ckpp 0 pulse({cklo} {ckhi} 100p 20p 20p 42.5p {tck})
Vckn cknp 0 pulse({ckhi} {cklo} 100p 20p 20p 42.5p {tck})
Vcksp ckps ckpp pwl(0 0.15 40p 0)
Vcksn ckns cknp pwl(0 -0.15 40p 0)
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

* CLOCKED RUN
let tstop = t0 + 200 * tck
tran 1p $&tstop
let vin = v(inp) - v(inn)
let bit2 = v(b2p) - v(b2n)
let bit1 = v(b1p) - v(b1n)
let bit0 = v(b0p) - v(b0n)
let therm1 = v(x1.th1p) - v(x1.th1n)
let therm2 = v(x1.th2p) - v(x1.th2n)
let therm3 = v(x1.th3p) - v(x1.th3n)
let therm4 = v(x1.th4p) - v(x1.th4n)
let therm5 = v(x1.th5p) - v(x1.th5n)
let therm6 = v(x1.th6p) - v(x1.th6n)
let therm7 = v(x1.th7p) - v(x1.th7n)

wrdata flash_adc_tran.txt vin bit2 bit1 bit0 therm1 therm2 therm3 therm4 therm5 therm6 therm7

* CODES
* The encoder output is read two periods and 90 ps after each clock edge, behind its two flip-flops.
let errors = 0
let n = 1
dowhile n lt 32
  let tr = t0 + (n + 2) * tck + 90e-12
  meas tran c2 find bit2 at=$&tr
  meas tran c1 find bit1 at=$&tr
  meas tran c0 find bit0 at=$&tr
  let code = 4 * (c2 gt 0) + 2 * (c1 gt 0) + (c0 gt 0)
  let ts = t0 + n * tck
  meas tran vs find vin at=$&ts
  let expected = floor((vs + 0.2) / 0.05)
  if code ne expected
    let errors = errors + 1
    let bad_sample = n
    let bad_code = code
    let bad_expected = expected
    meas tran t1 find therm1 at=$&tr
    meas tran t2 find therm2 at=$&tr
    meas tran t3 find therm3 at=$&tr
    meas tran t4 find therm4 at=$&tr
    meas tran t5 find therm5 at=$&tr
    meas tran t6 find therm6 at=$&tr
    meas tran t7 find therm7 at=$&tr
    let bad_thermometer_count = (t1 gt 0) + (t2 gt 0) + (t3 gt 0) + (t4 gt 0) + (t5 gt 0) + (t6 gt 0) + (t7 gt 0)
    print bad_sample bad_code bad_expected bad_thermometer_count
  end
  let n = n + 2
end
let code_errors = errors
let codes_checked = 16
print codes_checked code_errors

* CLOCKED THRESHOLDS
* Bit k is read 60 ps after each edge. The first change on each staircase gives a crossing
* at the mean of the two sampled inputs around it. The clocked threshold is the mean of the
* rising and falling crossings, and half their difference is the comparator's hysteresis.
let thq = therm1
let n = 33
let found = 0
dowhile n lt 44
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q gt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let rise1 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let n = 45
let found = 0
dowhile n lt 56
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q lt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let fall1 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let thc_1 = (rise1 + fall1) / 2
let hyst_1 = (rise1 - fall1) / 2
let thq = therm2
let n = 57
let found = 0
dowhile n lt 68
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q gt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let rise2 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let n = 69
let found = 0
dowhile n lt 80
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q lt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let fall2 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let thc_2 = (rise2 + fall2) / 2
let hyst_2 = (rise2 - fall2) / 2
let thq = therm3
let n = 81
let found = 0
dowhile n lt 92
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q gt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let rise3 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let n = 93
let found = 0
dowhile n lt 104
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q lt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let fall3 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let thc_3 = (rise3 + fall3) / 2
let hyst_3 = (rise3 - fall3) / 2
let thq = therm4
let n = 105
let found = 0
dowhile n lt 116
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q gt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let rise4 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let n = 117
let found = 0
dowhile n lt 128
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q lt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let fall4 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let thc_4 = (rise4 + fall4) / 2
let hyst_4 = (rise4 - fall4) / 2
let thq = therm5
let n = 129
let found = 0
dowhile n lt 140
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q gt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let rise5 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let n = 141
let found = 0
dowhile n lt 152
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q lt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let fall5 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let thc_5 = (rise5 + fall5) / 2
let hyst_5 = (rise5 - fall5) / 2
let thq = therm6
let n = 153
let found = 0
dowhile n lt 164
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q gt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let rise6 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let n = 165
let found = 0
dowhile n lt 176
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q lt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let fall6 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let thc_6 = (rise6 + fall6) / 2
let hyst_6 = (rise6 - fall6) / 2
let thq = therm7
let n = 177
let found = 0
dowhile n lt 188
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q gt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let rise7 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let n = 189
let found = 0
dowhile n lt 200
  let tr = t0 + n * tck + 60e-12
  meas tran q find thq at=$&tr
  if q lt 0
    if found eq 0
      let found = 1
      let ta = t0 + (n - 1) * tck
      let tb = t0 + n * tck
      meas tran va find vin at=$&ta
      meas tran vb find vin at=$&tb
      let fall7 = (va + vb) / 2 * 1000
    end
  end
  let n = n + 1
end
let thc_7 = (rise7 + fall7) / 2
let hyst_7 = (rise7 - fall7) / 2
* One print a threshold, so a crossing outside its staircase loses only its own line.
print thc_1 hyst_1
print thc_2 hyst_2
print thc_3 hyst_3
print thc_4 hyst_4
print thc_5 hyst_5
print thc_6 hyst_6
print thc_7 hyst_7

* TRANSIENT VCE EXTREMES
let vce_sink_min = vecmin(v(x1.tp7) - v(x1.sep1))
let vce_sink_max = vecmax(v(x1.tp7) - v(x1.sep1))
let vsd_top_min = vecmin(v(vcc) - v(x1.sp0))
print vce_sink_min vce_sink_max vsd_top_min

* HEADROOM IN THE ADC
* Latch tails on the re-biased spine and branch, and the Vce of every comparator device above its tails.
let comparator_tail_min_v = vecmin(v(x1.xc1.mtail) - v(x1.xc1.mte1))
let h = vecmin(v(x1.xc1.stail) - v(x1.xc1.ste1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc2.mtail) - v(x1.xc2.mte1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc2.stail) - v(x1.xc2.ste1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc3.mtail) - v(x1.xc3.mte1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc3.stail) - v(x1.xc3.ste1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc4.mtail) - v(x1.xc4.mte1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc4.stail) - v(x1.xc4.ste1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc5.mtail) - v(x1.xc5.mte1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc5.stail) - v(x1.xc5.ste1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc6.mtail) - v(x1.xc6.mte1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc6.stail) - v(x1.xc6.ste1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc7.mtail) - v(x1.xc7.mte1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let h = vecmin(v(x1.xc7.stail) - v(x1.xc7.ste1))
if h lt comparator_tail_min_v
  let comparator_tail_min_v = h
end
let comparator_vce_max_v = vecmax(v(x1.xc1.inpc) - v(x1.xc1.pe))
let h = vecmax(v(x1.xc1.innc) - v(x1.xc1.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.na1) - v(x1.xc1.inpc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.pa1) - v(x1.xc1.innc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.mn) - v(x1.xc1.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.mp) - v(x1.xc1.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.mn) - v(x1.xc1.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.mp) - v(x1.xc1.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.mp) - v(x1.pa1))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.mn) - v(x1.na1))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.mt) - v(x1.xc1.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.mh) - v(x1.xc1.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th1n) - v(x1.xc1.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th1p) - v(x1.xc1.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th1n) - v(x1.xc1.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th1p) - v(x1.xc1.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.st) - v(x1.xc1.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc1.sh) - v(x1.xc1.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.inpc) - v(x1.xc2.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.innc) - v(x1.xc2.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.na2) - v(x1.xc2.inpc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.pa2) - v(x1.xc2.innc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.mn) - v(x1.xc2.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.mp) - v(x1.xc2.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.mn) - v(x1.xc2.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.mp) - v(x1.xc2.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.mp) - v(x1.pa2))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.mn) - v(x1.na2))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.mt) - v(x1.xc2.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.mh) - v(x1.xc2.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th2n) - v(x1.xc2.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th2p) - v(x1.xc2.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th2n) - v(x1.xc2.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th2p) - v(x1.xc2.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.st) - v(x1.xc2.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc2.sh) - v(x1.xc2.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.inpc) - v(x1.xc3.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.innc) - v(x1.xc3.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.na3) - v(x1.xc3.inpc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.pa3) - v(x1.xc3.innc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.mn) - v(x1.xc3.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.mp) - v(x1.xc3.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.mn) - v(x1.xc3.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.mp) - v(x1.xc3.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.mp) - v(x1.pa3))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.mn) - v(x1.na3))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.mt) - v(x1.xc3.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.mh) - v(x1.xc3.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th3n) - v(x1.xc3.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th3p) - v(x1.xc3.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th3n) - v(x1.xc3.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th3p) - v(x1.xc3.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.st) - v(x1.xc3.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc3.sh) - v(x1.xc3.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.inpc) - v(x1.xc4.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.innc) - v(x1.xc4.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.na4) - v(x1.xc4.inpc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.pa4) - v(x1.xc4.innc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.mn) - v(x1.xc4.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.mp) - v(x1.xc4.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.mn) - v(x1.xc4.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.mp) - v(x1.xc4.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.mp) - v(x1.pa4))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.mn) - v(x1.na4))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.mt) - v(x1.xc4.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.mh) - v(x1.xc4.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th4n) - v(x1.xc4.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th4p) - v(x1.xc4.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th4n) - v(x1.xc4.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th4p) - v(x1.xc4.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.st) - v(x1.xc4.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc4.sh) - v(x1.xc4.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.inpc) - v(x1.xc5.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.innc) - v(x1.xc5.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.na5) - v(x1.xc5.inpc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.pa5) - v(x1.xc5.innc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.mn) - v(x1.xc5.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.mp) - v(x1.xc5.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.mn) - v(x1.xc5.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.mp) - v(x1.xc5.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.mp) - v(x1.pa5))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.mn) - v(x1.na5))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.mt) - v(x1.xc5.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.mh) - v(x1.xc5.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th5n) - v(x1.xc5.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th5p) - v(x1.xc5.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th5n) - v(x1.xc5.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th5p) - v(x1.xc5.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.st) - v(x1.xc5.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc5.sh) - v(x1.xc5.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.inpc) - v(x1.xc6.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.innc) - v(x1.xc6.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.na6) - v(x1.xc6.inpc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.pa6) - v(x1.xc6.innc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.mn) - v(x1.xc6.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.mp) - v(x1.xc6.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.mn) - v(x1.xc6.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.mp) - v(x1.xc6.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.mp) - v(x1.pa6))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.mn) - v(x1.na6))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.mt) - v(x1.xc6.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.mh) - v(x1.xc6.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th6n) - v(x1.xc6.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th6p) - v(x1.xc6.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th6n) - v(x1.xc6.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th6p) - v(x1.xc6.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.st) - v(x1.xc6.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc6.sh) - v(x1.xc6.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.inpc) - v(x1.xc7.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.innc) - v(x1.xc7.pe))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.na7) - v(x1.xc7.inpc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.pa7) - v(x1.xc7.innc))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.mn) - v(x1.xc7.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.mp) - v(x1.xc7.mt))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.mn) - v(x1.xc7.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.mp) - v(x1.xc7.mh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.mp) - v(x1.pa7))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.mn) - v(x1.na7))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.mt) - v(x1.xc7.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.mh) - v(x1.xc7.mtail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th7n) - v(x1.xc7.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th7p) - v(x1.xc7.st))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th7n) - v(x1.xc7.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.th7p) - v(x1.xc7.sh))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.st) - v(x1.xc7.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let h = vecmax(v(x1.xc7.sh) - v(x1.xc7.stail))
if h gt comparator_vce_max_v
  let comparator_vce_max_v = h
end
let encoder_latch_tail_min_v = vecmin(v(x1.xenc.xm1g2.t) - v(x1.xenc.xm1g2.te1))
let h = vecmin(v(x1.xenc.xs1g2.t) - v(x1.xenc.xs1g2.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xm2g2.t) - v(x1.xenc.xm2g2.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xs2g2.t) - v(x1.xenc.xs2g2.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xm1g1.t) - v(x1.xenc.xm1g1.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xs1g1.t) - v(x1.xenc.xs1g1.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xm2g1.t) - v(x1.xenc.xm2g1.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xs2g1.t) - v(x1.xenc.xs2g1.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xm1g0.t) - v(x1.xenc.xm1g0.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xs1g0.t) - v(x1.xenc.xs1g0.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xm2g0.t) - v(x1.xenc.xm2g0.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let h = vecmin(v(x1.xenc.xs2g0.t) - v(x1.xenc.xs2g0.te1))
if h lt encoder_latch_tail_min_v
  let encoder_latch_tail_min_v = h
end
let encoder_xor_tail_min_v = vecmin(v(x1.xenc.b0t) - v(x1.xenc.b0e1))
let h = vecmin(v(x1.xenc.b1t) - v(x1.xenc.b1e1))
if h lt encoder_xor_tail_min_v
  let encoder_xor_tail_min_v = h
end
let h = vecmin(v(x1.xenc.b2t) - v(x1.xenc.b2e1))
if h lt encoder_xor_tail_min_v
  let encoder_xor_tail_min_v = h
end
print comparator_tail_min_v comparator_vce_max_v encoder_latch_tail_min_v encoder_xor_tail_min_v
.endc
.end
