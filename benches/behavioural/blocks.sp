* Behavioural stand-ins with the ports of the transistor blocks. They close the lane
* before any transistor block exists and are never used by a sign-off row.

.model kr_adc adc_bridge(in_low=-1e-9 in_high=1e-9 rise_delay=1e-12 fall_delay=1e-12)
.model kr_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model kr_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model kr_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model kr_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model kr_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model kr_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15e-12 t_fall=15e-12)

.subckt bias vcc vss vbn vbg
Vbn vbn vss 0.93
Vbg vbg vss 1.2
.ends

* CTLE as a zero and two poles, then four follower outputs
.subckt rx_frontend inp inn vcc vss vbn out0p out0n out1p out1n out2p out2n out3p out3n
Rtp inp vterm 50
Rtn inn vterm 50
Bvterm vterm vss v=0.76*v(vcc)
Cip inp vss 60f
Cin inn vss 60f
Bdiff vd vss v=v(inp)-v(inn)
Actle vd vo ctle
.model ctle s_xfer(gain=1.45e11 num_coeff=[1 1.25e10] den_coeff=[1 1.13e11 3.3e21] denormalized_freq=1)
Bcm cm vss v=v(vcc)-1.0
Bo0p out0p vss v=v(cm)+0.5*v(vo)
Bo0n out0n vss v=v(cm)-0.5*v(vo)
Bo1p out1p vss v=v(cm)+0.5*v(vo)
Bo1n out1n vss v=v(cm)-0.5*v(vo)
Bo2p out2p vss v=v(cm)+0.5*v(vo)
Bo2n out2n vss v=v(cm)-0.5*v(vo)
Bo3p out3p vss v=v(cm)+0.5*v(vo)
Bo3n out3n vss v=v(cm)-0.5*v(vo)
.ends

.subckt clock_buffer ckp ckn outp outn vcc vss vbn units=24
Bd d vss v=tanh((v(ckp)-v(ckn))/0.08)
Rd d dl 100
Cd dl vss 0.1p
Bp outp vss v=v(vcc)-1.0+0.2*v(dl)
Bn outn vss v=v(vcc)-1.0-0.2*v(dl)
.ends

* code taken at the rising clock edge, thermometer to Gray, two flip-flops, then binary
.subckt flash_adc inp inn ckp ckn ckep cken vbg b0p b0n b1p b1n b2p b2n vcc vss vbn
Bck ck vss v=v(ckp)-v(ckn)
Ack [ck] [ckd] kr_adc
B1 c1 vss v=v(inp)-v(inn)+0.150
B2 c2 vss v=v(inp)-v(inn)+0.100
B3 c3 vss v=v(inp)-v(inn)+0.050
B4 c4 vss v=v(inp)-v(inn)-0.001
B5 c5 vss v=v(inp)-v(inn)-0.050
B6 c6 vss v=v(inp)-v(inn)-0.100
B7 c7 vss v=v(inp)-v(inn)-0.150
Aa1 [c1] [a1] kr_adc
Aa2 [c2] [a2] kr_adc
Aa3 [c3] [a3] kr_adc
Aa4 [c4] [a4] kr_adc
Aa5 [c5] [a5] kr_adc
Aa6 [c6] [a6] kr_adc
Aa7 [c7] [a7] kr_adc
Af1 a1 ckd NULL NULL t1 t1b kr_dff
Af2 a2 ckd NULL NULL t2 t2b kr_dff
Af3 a3 ckd NULL NULL t3 t3b kr_dff
Af4 a4 ckd NULL NULL t4 t4b kr_dff
Af5 a5 ckd NULL NULL t5 t5b kr_dff
Af6 a6 ckd NULL NULL t6 t6b kr_dff
Af7 a7 ckd NULL NULL t7 t7b kr_dff
Ag1 [t2 t6b] g1 kr_and
Ag0a [t1 t3b] g0a kr_and
Ag0b [t5 t7b] g0b kr_and
Ag0 [g0a g0b] g0 kr_or
Ar12 t4 ckd NULL NULL r12 NULL kr_dff
Ar11 g1 ckd NULL NULL r11 NULL kr_dff
Ar10 g0 ckd NULL NULL r10 NULL kr_dff
Ar22 r12 ckd NULL NULL r22 NULL kr_dff
Ar21 r11 ckd NULL NULL r21 NULL kr_dff
Ar20 r10 ckd NULL NULL r20 NULL kr_dff
Ab1 [r22 r21] b1 kr_xor
Ab0 [b1 r20] b0 kr_xor
Ai2 r22 b2i kr_inv
Ai1 b1 b1i kr_inv
Ai0 b0 b0i kr_inv
Ad0p [b0] [u0p] kr_dac
Ad0n [b0i] [u0n] kr_dac
Ad1p [b1] [u1p] kr_dac
Ad1n [b1i] [u1n] kr_dac
Ad2p [r22] [u2p] kr_dac
Ad2n [b2i] [u2n] kr_dac
Bb0p b0p vss v=v(vcc)-0.3+0.3*v(u0p)
Bb0n b0n vss v=v(vcc)-0.3+0.3*v(u0n)
Bb1p b1p vss v=v(vcc)-0.3+0.3*v(u1p)
Bb1n b1n vss v=v(vcc)-0.3+0.3*v(u1n)
Bb2p b2p vss v=v(vcc)-0.3+0.3*v(u2p)
Bb2n b2n vss v=v(vcc)-0.3+0.3*v(u2n)
.ends

.subckt divider_cml ckp ckn qp qn vcc vss vbn
Bck ck vss v=v(ckp)-v(ckn)
Ack [ck] [ckd] kr_adc
Af qb ckd NULL NULL q qb kr_dff
Adp [q] [up] kr_dac
Adn [qb] [un] kr_dac
Bp qp vss v=v(vcc)-0.3+0.3*v(up)
Bn qn vss v=v(vcc)-0.3+0.3*v(un)
.ends

.subckt retimer dp dn ckp ckn qp qn vcc vss vbn
Bck ck vss v=v(ckp)-v(ckn)
Ack [ck] [ckd] kr_adc
Bd d vss v=v(dp)-v(dn)
Ad [d] [dd] kr_adc
Af dd ckd NULL NULL q qb kr_dff
Adp [q] [up] kr_dac
Adn [qb] [un] kr_dac
Bp qp vss v=v(vcc)-1.15+0.3*v(up)
Bn qn vss v=v(vcc)-1.15+0.3*v(un)
.ends

* q0 takes the sample before the rising edge, q1 the one at it
.subckt demux_cml dp dn ckp ckn q0p q0n q1p q1n vcc vss vbn units=12
Bck ck vss v=v(ckp)-v(ckn)
Ack [ck] [ckd] kr_adc
Bd d vss v=v(dp)-v(dn)
Ad [d] [dd] kr_adc
Ainv ckd ckdb kr_inv
Afa dd ckdb NULL NULL early earlyb kr_dff
Af0 early ckd NULL NULL q0 q0b kr_dff
Af1 dd ckd NULL NULL q1 q1b kr_dff
Ad0p [q0] [u0p] kr_dac
Ad0n [q0b] [u0n] kr_dac
Ad1p [q1] [u1p] kr_dac
Ad1n [q1b] [u1n] kr_dac
Bq0p q0p vss v=v(vcc)-0.3+0.3*v(u0p)
Bq0n q0n vss v=v(vcc)-0.3+0.3*v(u0n)
Bq1p q1p vss v=v(vcc)-0.3+0.3*v(u1p)
Bq1n q1n vss v=v(vcc)-0.3+0.3*v(u1n)
.ends
