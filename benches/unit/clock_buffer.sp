* clock_buffer testbench: I and Q input buffers driving four ADC clock drivers at 8 GHz
.include header.spice
.include cells.spice

.param swing=0.5                         ; single-ended peak-to-peak at the terminated pins
.param period={1/(8e9*(1+200e-6))}
.param edge=20p
.param ckcm={vdd-1.0}

* SUPPLIES
Vsup vsup 0 {vdd}
Vccbias vccbias 0 {vdd}
Vccin_i vccin_i 0 {vdd}
Vccin_q vccin_q 0 {vdd}
Vccadc0 vccadc0 0 {vdd}
Vccadc1 vccadc1 0 {vdd}
Vccadc2 vccadc2 0 {vdd}
Vccadc3 vccadc3 0 {vdd}
Vccdiv vccdiv 0 {vdd}

* BIAS
Xbias vccbias 0 vbn vbg bias

* BENCH CLOCKS
* The source amplitude is twice the pin swing because the 50 ohm sources
* work into the 100 ohm differential termination.
Vip srcip 0 PULSE({ckcm-swing} {ckcm+swing} 0 {edge} {edge} {period/2-edge} {period})
Vin srcin 0 PULSE({ckcm+swing} {ckcm-swing} 0 {edge} {edge} {period/2-edge} {period})
Vqp srcqp 0 PULSE({ckcm-swing} {ckcm+swing} {period/4} {edge} {edge} {period/2-edge} {period})
Vqn srcqn 0 PULSE({ckcm+swing} {ckcm-swing} {period/4} {edge} {edge} {period/2-edge} {period})
Rsip srcip ip 50
Rsin srcin in 50
Rsqp srcqp qp 50
Rsqn srcqn qn 50
Cpadip ip 0 150f
Cpadin in 0 150f
Cpadqp qp 0 150f
Cpadqn qn 0 150f
XRtermi ip in 0 rppd w=4e-6 l=1.3e-6     ; 100 ohm differential termination of the lane top
XRtermq qp qn 0 rppd w=4e-6 l=1.3e-6

* INPUT BUFFERS
Xin_i ip in ckip ckin vccin_i 0 vbn clock_buffer units=24
Xin_q qp qn ckqp ckqn vccin_q 0 vbn clock_buffer units=24
Cwckip ckip 0 32f                        ; 200 um to the ADC drivers and the divider, as in the lane
Cwckin ckin 0 32f
Cwckqp ckqp 0 32f
Cwckqn ckqn 0 32f

* The divider loads I. Q carries a second divider as a dummy so that both
* input buffers see the same load.
Xdiv ckip ckin dvp dvn vccdiv 0 vbn divider_cml
Xdummy ckqp ckqn dmp dmn vccdiv 0 vbn divider_cml

* ADC CLOCK DRIVERS
Xadc0 ckip ckin a0p a0n vccadc0 0 vbn clock_buffer units=52
Xadc2 ckin ckip a2p a2n vccadc2 0 vbn clock_buffer units=52
Xadc1 ckqp ckqn a1p a1n vccadc1 0 vbn clock_buffer units=52
Xadc3 ckqn ckqp a3p a3n vccadc3 0 vbn clock_buffer units=52

* LATCH CLOCK LOADS
* Fourteen latch clock pairs a side are lumped as 190 fF behind 10 ohm of
* spread base resistance, with 30 fF for the 200 um clock spine.
.subckt latch_clocks p n
Rp p lp 10
Rn n ln 10
Clp lp 0 190f
Cln ln 0 190f
Cwp p 0 30f
Cwn n 0 30f
.ends
Xl0 a0p a0n latch_clocks
Xl1 a1p a1n latch_clocks
Xl2 a2p a2n latch_clocks
Xl3 a3p a3n latch_clocks

.control
tran 0.5p 5n 0 0.5p
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
let dck = v(ckip) - v(ckin)
let d0 = v(a0p) - v(a0n)
let d1 = v(a1p) - v(a1n)
let d2 = v(a2p) - v(a2n)
let d3 = v(a3p) - v(a3n)

* DELAYS TO THE SAMPLING EDGE
meas tran t_ir when di=0 rise=1 td=3.5n
meas tran t_if when di=0 fall=1 td=3.5n
meas tran t_qr when dq=0 rise=1 td=3.5n
meas tran t_qf when dq=0 fall=1 td=3.5n
meas tran t_ini when dck=0 rise=1 td=$&t_ir
meas tran t_a0 when d0=0 rise=1 td=$&t_ir
meas tran t_a2 when d2=0 rise=1 td=$&t_if
meas tran t_a1 when d1=0 rise=1 td=$&t_qr
meas tran t_a3 when d3=0 rise=1 td=$&t_qf
let delay_input_ps = (t_ini - t_ir)*1e12
let delay_adc0_ps = (t_a0 - t_ir)*1e12
let delay_adc1_ps = (t_a1 - t_qr)*1e12
let delay_adc2_ps = (t_a2 - t_if)*1e12
let delay_adc3_ps = (t_a3 - t_qf)*1e12
let dmax = max(max(delay_adc0_ps, delay_adc1_ps), max(delay_adc2_ps, delay_adc3_ps))
let dmin = min(min(delay_adc0_ps, delay_adc1_ps), min(delay_adc2_ps, delay_adc3_ps))
let skew_ps = dmax - dmin
print delay_input_ps delay_adc0_ps delay_adc1_ps delay_adc2_ps delay_adc3_ps skew_ps

* DUTY CYCLE
meas tran t_a0f when d0=0 fall=1 td=$&t_a0
meas tran t_a0r2 when d0=0 rise=1 td=$&t_a0f
let duty_adc0_pct = 100*(t_a0f - t_a0)/(t_a0r2 - t_a0)
let period_ps = (t_a0r2 - t_a0)*1e12
meas tran t_a1f when d1=0 fall=1 td=$&t_a1
meas tran t_a1r2 when d1=0 rise=1 td=$&t_a1f
let duty_adc1_pct = 100*(t_a1f - t_a1)/(t_a1r2 - t_a1)
print period_ps duty_adc0_pct duty_adc1_pct

* SWING AND EDGES
meas tran a0_hi max v(a0p) from=3.5n to=4.5n
meas tran a0_lo min v(a0p) from=3.5n to=4.5n
meas tran in_hi max v(ckip) from=3.5n to=4.5n
meas tran in_lo min v(ckip) from=3.5n to=4.5n
meas tran pin_hi max v(ip) from=3.5n to=4.5n
meas tran pin_lo min v(ip) from=3.5n to=4.5n
let swing_adc0 = a0_hi - a0_lo
let cm_adc0 = (a0_hi + a0_lo)/2
let cm_adc0_below_vcc = v(vccadc0)[0] - cm_adc0
let swing_input = in_hi - in_lo
let swing_pin = pin_hi - pin_lo
let v20 = a0_lo + 0.2*swing_adc0
let v80 = a0_lo + 0.8*swing_adc0
meas tran tr_adc0 trig v(a0p) val=$&v20 rise=1 td=3.5n targ v(a0p) val=$&v80 rise=1 td=3.5n
meas tran tf_adc0 trig v(a0p) val=$&v80 fall=1 td=3.5n targ v(a0p) val=$&v20 fall=1 td=3.5n
let rise_2080_ps = tr_adc0*1e12
let fall_2080_ps = tf_adc0*1e12
print swing_pin swing_input swing_adc0 cm_adc0 cm_adc0_below_vcc rise_2080_ps fall_2080_ps

* SUPPLY CURRENT
meas tran i_in avg i(Vccin_i) from=3.5n to=4.75n
meas tran i_adc avg i(Vccadc0) from=3.5n to=4.75n
let current_input_ma = -i_in*1e3
let current_adc_ma = -i_adc*1e3
print current_input_ma current_adc_ma

* HEADROOM
echo "instance tail_vce_min sink_vce_min vce_max_tail_pair_sink"
foreach inst xin_i xadc0 xadc2
  let vtail = v({$inst}.tail) - v({$inst}.etail)
  let vsinkp = v({$inst}.sinkp) - v({$inst}.esinkp)
  let vsinkn = v({$inst}.sinkn) - v({$inst}.esinkn)
  let vpairp = v({$inst}.xp) - v({$inst}.tail)
  let vpairn = v({$inst}.xn) - v({$inst}.tail)
  meas tran tmin min vtail from=3n to=5n
  meas tran tmax max vtail from=3n to=5n
  meas tran spmin min vsinkp from=3n to=5n
  meas tran snmin min vsinkn from=3n to=5n
  meas tran spmax max vsinkp from=3n to=5n
  meas tran ppmax max vpairp from=3n to=5n
  meas tran pnmax max vpairn from=3n to=5n
  let smin = min(spmin, snmin)
  let vmax = max(max(tmax, spmax), max(ppmax, pnmax))
  echo "$inst $&tmin $&smin $&vmax"
end

* follower Vce is vcc minus the low output
let vfol = v(vsup) - v(ckip)
meas tran follower_vce_max_input max vfol from=3n to=5n
let vfol = v(vsup) - v(a0p)
meas tran follower_vce_max_adc0 max vfol from=3n to=5n
let vfol = v(vsup) - v(a2n)
meas tran follower_vce_max_adc2 max vfol from=3n to=5n
.endc
.end
