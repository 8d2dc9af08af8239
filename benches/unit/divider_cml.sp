* divider_cml testbench: 8 GHz I clock tree, divider into the retimer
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
* Stand-in for the clock inputs of ADC 0's three demux_cml instances: six
* latch clock pairs as 82 fF behind 23 ohm a side, with the lane's 50 fF of wire.
Rdmp rp rpl 23
Rdmn rn rnl 23
Cdmp rpl 0 82f
Cdmn rnl 0 82f
Cwdmp rp 0 50f
Cwdmn rn 0 50f

.control
tran 0.5p 6n 0 0.5p
let dck = v(ckip) - v(ckin)
let dq = v(dvp) - v(dvn)

* DIVIDER DELAY
meas tran t_ck when dck=0 rise=1 td=4n
meas tran t_q when dq=0 cross=1 td=$&t_ck
let delay_divider_ps = (t_q - t_ck)*1e12
meas tran t_ck2 when dck=0 rise=2 td=4n
meas tran t_q2 when dq=0 cross=1 td=$&t_ck2
let delay_divider_next_ps = (t_q2 - t_ck2)*1e12
meas tran t_q3 when dq=0 cross=1 td=$&t_q2
let half_period_ps = (t_q3 - t_q2)*1e12
print delay_divider_ps delay_divider_next_ps half_period_ps

* OUTPUT LEVELS
meas tran q_hi max v(dvp) from=4n to=6n
meas tran q_lo min v(dvp) from=4n to=6n
meas tran ck_hi max v(xdiv.clkp) from=4n to=6n
meas tran ck_lo min v(xdiv.clkp) from=4n to=6n
let swing_divider = q_hi - q_lo
let cm_divider_below_vcc = v(vsup)[0] - (q_hi + q_lo)/2
let high_below_vcc = v(vsup)[0] - q_hi
let swing_clock_pair = ck_hi - ck_lo
print swing_divider cm_divider_below_vcc high_below_vcc swing_clock_pair

* SUPPLY CURRENT
meas tran i_div avg i(Vccdiv) from=4n to=6n
let current_divider_ma = -i_div*1e3
print current_divider_ma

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
