rx_frontend input capacitance testbench
.param vterm = {0.76*vdd}
.include $ROOT/spice/bias.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/encoder.sp
.include $ROOT/spice/flash_adc.sp

* SUPPLIES AND BIAS
Vccfe vccfe 0 {vdd}
Vccbias vccbias 0 {vdd}
Vccadc vccadc 0 {vdd}
Xbias vccbias 0 vbn vbg bias
.nodeset v(xbias.ref)=1.2 v(xbias.core)=1.04 v(xbias.su)=0

* DRIVER AND PADS
* Differential port of 100 ohm with its common mode at the block's own vterm, and the fixed pads.
Vsp srcp 0 dc {vterm} ac 0.5
Vsn srcn 0 dc {vterm} ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50
Cpadp padp 0 150f
Cpadn padn 0 150f

Xfe padp padn vccfe 0 vbn out0p out0n out1p out1n out2p out2n out3p out3n rx_frontend

* FLASH ADC LOADS
* Each ADC's clock is held in track through 50 ohm on the pins and on the spine behind its
* clock coupling, as in the flash ADC's threshold deck.
Vckp ckps 0 {vdd-1.15}
Vckn ckns 0 {vdd-0.85}
Rckp ckps ckp 50
Rckn ckns ckn 50
Rs0p ckps xadc0.sckp 50
Rs0n ckns xadc0.sckn 50
Rs1p ckps xadc1.sckp 50
Rs1n ckns xadc1.sckn 50
Rs2p ckps xadc2.sckp 50
Rs2n ckns xadc2.sckn 50
Rs3p ckps xadc3.sckp 50
Rs3n ckns xadc3.sckn 50
.nodeset v(ckp)={vdd-1.15} v(ckn)={vdd-0.85}
+ v(xadc0.sckp)={vdd-1.15} v(xadc0.sckn)={vdd-0.85} v(xadc1.sckp)={vdd-1.15} v(xadc1.sckn)={vdd-0.85}
+ v(xadc2.sckp)={vdd-1.15} v(xadc2.sckn)={vdd-0.85} v(xadc3.sckp)={vdd-1.15} v(xadc3.sckn)={vdd-0.85}
Xadc0 out0p out0n ckp ckn vbg a0b0p a0b0n a0b1p a0b1n a0b2p a0b2n vccadc 0 vbn flash_adc
Xadc1 out1p out1n ckp ckn vbg a1b0p a1b0n a1b1p a1b1n a1b2p a1b2n vccadc 0 vbn flash_adc
Xadc2 out2p out2n ckp ckn vbg a2b0p a2b0n a2b1p a2b1n a2b2p a2b2n vccadc 0 vbn flash_adc
Xadc3 out3p out3n ckp ckn vbg a3b0p a3b0n a3b1p a3b1n a3b2p a3b2n vccadc 0 vbn flash_adc
Ca0b0p a0b0p 0 20f
Ca0b0n a0b0n 0 20f
Ca0b1p a0b1p 0 20f
Ca0b1n a0b1n 0 20f
Ca0b2p a0b2p 0 20f
Ca0b2n a0b2n 0 20f
Ca1b0p a1b0p 0 20f
Ca1b0n a1b0n 0 20f
Ca1b1p a1b1p 0 20f
Ca1b1n a1b1n 0 20f
Ca1b2p a1b2p 0 20f
Ca1b2n a1b2n 0 20f
Ca2b0p a2b0p 0 20f
Ca2b0n a2b0n 0 20f
Ca2b1p a2b1p 0 20f
Ca2b1n a2b1n 0 20f
Ca2b2p a2b2p 0 20f
Ca2b2n a2b2n 0 20f
Ca3b0p a3b0p 0 20f
Ca3b0n a3b0n 0 20f
Ca3b1p a3b1p 0 20f
Ca3b1n a3b1n 0 20f
Ca3b2p a3b2p 0 20f
Ca3b2n a3b2n 0 20f

.control
option klu
ac lin 3 2G 8G
* Each side's admittance is taken from its own current, so an unequal side is seen.
let yp = ((v(srcp) - v(padp))/50)/v(padp)
let yn = ((v(srcn) - v(padn))/50)/v(padn)
let cin_p = imag(yp)/(2*pi*frequency)*1e15 - 150
let cin_n = imag(yn)/(2*pi*frequency)*1e15 - 150
meas ac cin_p_ff find cin_p at=8G
meas ac cin_n_ff find cin_n at=8G
meas ac cin_p_2g_ff find cin_p at=2G
let cin_ff = cin_p_ff
if cin_n_ff > cin_p_ff
  let cin_ff = cin_n_ff
end
print cin_ff
.endc
.end
