* retimer testbench: divider output retimed on the falling edge of ADC 0's clock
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
Vccadc0 vccadc0 0 {vdd}
Vccadc2 vccadc2 0 {vdd}
Vccdiv vccdiv 0 {vdd}
Vccret vccret 0 {vdd}

* BIAS
Xbias vccbias 0 vbn vbg bias

* BENCH CLOCK
* The source amplitude is twice the pin swing because the 50 ohm sources
* work into the 100 ohm differential termination.
Vip srcip 0 PULSE({ckcm-swing} {ckcm+swing} 0 {edge} {edge} {period/2-edge} {period})
Vin srcin 0 PULSE({ckcm+swing} {ckcm-swing} 0 {edge} {edge} {period/2-edge} {period})
Rsip srcip ip 50
Rsin srcin in 50
Cpadip ip 0 150f
Cpadin in 0 150f
XRtermi ip in 0 rppd w=4e-6 l=1.3e-6     ; 100 ohm differential termination of the lane top

* I CLOCK TREE
Xin_i ip in ckip ckin vccin_i 0 vbn clock_buffer units=24
Cwckip ckip 0 32f                        ; 200 um to the ADC drivers and the divider, as in the lane
Cwckin ckin 0 32f
Xadc0 ckip ckin a0p a0n vccadc0 0 vbn clock_buffer units=52
Xadc2 ckin ckip a2p a2n vccadc2 0 vbn clock_buffer units=52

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
Xl2 a2p a2n latch_clocks

* DIVIDER AND RETIMER
Xdiv ckip ckin dvp dvn vccdiv 0 vbn divider_cml
Cwdivp dvp 0 27.75f                      ; route to the retimer and the divider's feedback, as in the lane
Cwdivn dvn 0 27.75f
Xret dvp dvn a0n a0p rp rn vccret 0 vbn retimer

* DEMUX CLOCK LOAD
* ADC 0's three first 1:2 stages, with their data held at a static upper-level
* code because only their clock load matters here.
Vdhi dhi 0 {vdd}
Vdlo dlo 0 {vdd-0.3}
Rdhi dhi dh 50
Rdlo dlo dl 50
Xd0 dh dl rp rn d0q0p d0q0n d0q1p d0q1n vccdmx 0 vbn demux_cml units=12
Xd1 dl dh rp rn d1q0p d1q0n d1q1p d1q1n vccdmx 0 vbn demux_cml units=12
Xd2 dh dl rp rn d2q0p d2q0n d2q1p d2q1n vccdmx 0 vbn demux_cml units=12
Vccdmx vccdmx 0 {vdd}
Cwdmp rp 0 50f                           ; route to the three stages and their clock pairs, as in the lane
Cwdmn rn 0 50f

.control
foreach cextra 1f 200f 400f 600f
  alter cwdivp $cextra
  alter cwdivn $cextra
  tran 0.5p 6n 0 0.5p
  let d0 = v(a0p) - v(a0n)
  let dq = v(dvp) - v(dvn)
  let dr = v(rp) - v(rn)
  let dck = v(ckip) - v(ckin)
  meas tran t_ck when dck=0 rise=1 td=4n
  meas tran t_q when dq=0 cross=1 td=$&t_ck
  meas tran t_f when d0=0 fall=1 td=$&t_ck
  meas tran t_r when dr=0 cross=1 td=$&t_f
  meas tran t_r2 when dr=0 cross=1 td=$&t_r
  meas tran t_r3 when dr=0 cross=1 td=$&t_r2
  let divider_ps = (t_q - t_ck)*1e12
  let setup_ps = (t_f - t_q)*1e12
  let retimer_ps = (t_r - t_f)*1e12
  let lag_ps = (t_r - t_q)*1e12
  let spacing_ps = (t_r2 - t_r)*1e12
  let duty_pct = 100*(t_r2 - t_r)/(t_r3 - t_r)
  echo "sweep $cextra divider_ps $&divider_ps setup_ps $&setup_ps retimer_ps $&retimer_ps lag_ps $&lag_ps spacing_ps $&spacing_ps duty_pct $&duty_pct"
end

* RETIMED CLOCK LEVELS AT NOMINAL WIRE
alter cwdivp 10f
alter cwdivn 10f
tran 0.5p 6n 0 0.5p
let d0 = v(a0p) - v(a0n)
let dq = v(dvp) - v(dvn)
let dr = v(rp) - v(rn)
meas tran t_f when d0=0 fall=1 td=4n
meas tran t_r when dr=0 cross=1 td=$&t_f
meas tran t_q when dq=0 cross=1 td=4n
let delay_retimer_ps = (t_r - t_f)*1e12
let setup_nominal_ps = (t_f - t_q)*1e12
meas tran r_hi max v(rp) from=4n to=6n
meas tran r_lo min v(rp) from=4n to=6n
let swing_retimer = r_hi - r_lo
let cm_retimer_below_vcc = v(vsup)[0] - (r_hi + r_lo)/2
* Edges are taken on the differential output, 20 to 80 percent of its swing.
meas tran dr_hi max dr from=4n to=6n
let v20 = -0.6*dr_hi
let v80 = 0.6*dr_hi
meas tran tr_ret trig dr val=$&v20 rise=1 td=$&t_f targ dr val=$&v80 rise=1 td=$&t_f
meas tran tf_ret trig dr val=$&v80 fall=1 td=$&t_f targ dr val=$&v20 fall=1 td=$&t_f
let rise_2080_ps = tr_ret*1e12
let fall_2080_ps = tf_ret*1e12
meas tran i_ret avg i(Vccret) from=4n to=6n
let current_retimer_ma = -i_ret*1e3
print delay_retimer_ps setup_nominal_ps swing_retimer cm_retimer_below_vcc rise_2080_ps fall_2080_ps current_retimer_ma

* HEADROOM
* Tails and sinks: collector to emitter after degeneration. Others: highest Vce.
let vt = v(xdiv.mtail) - v(xdiv.me)
meas tran div_master_tail_min min vt from=3n to=6n
let vt = v(xdiv.stail) - v(xdiv.se)
meas tran div_slave_tail_min min vt from=3n to=6n
let vt = v(xret.mtail) - v(xret.me)
meas tran ret_master_tail_min min vt from=3n to=6n
let vt = v(xret.stail) - v(xret.se)
meas tran ret_slave_tail_min min vt from=3n to=6n
let vt = v(xret.sinkp) - v(xret.esinkp)
meas tran ret_sink_min min vt from=3n to=6n
meas tran ret_sink_max max vt from=3n to=6n
let vt = v(xdiv.mtrack) - v(xdiv.mtail)
meas tran div_clock_pair_min min vt from=3n to=6n
meas tran div_clock_pair_max max vt from=3n to=6n
let vt = v(xret.mtrack) - v(xret.mtail)
meas tran ret_clock_pair_min min vt from=3n to=6n
let vt = v(dvp) - v(xdiv.strack)
meas tran div_data_pair_max max vt from=3n to=6n
let vt = v(xdiv.mp) - v(xdiv.mhold)
meas tran div_hold_pair_max max vt from=3n to=6n
let vt = v(xret.sp) - v(xret.strack)
meas tran ret_data_pair_max max vt from=3n to=6n
let vt = v(vsup) - v(rp)
meas tran ret_follower_max max vt from=3n to=6n
let vt = v(xret.clkp) - v(xret.mhold)
meas tran ret_clock_vbc_max max vt from=3n to=6n
let vt = v(xdiv.clkp) - v(xdiv.shold)
meas tran div_clock_vbc_max max vt from=3n to=6n
.endc
.end
