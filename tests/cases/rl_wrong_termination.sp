rl measurement case with a wrong termination
* Deliberately wrong: 100 ohm a side in place of 50 ohm (a termination resistor drawn at twice its
* length), behind the 150 fF pads and 50 fF of input a side. The return loss is 9.54 dB at low
* frequency and falls to 6.97 dB at 8 GHz.

* DRIVER AND PADS
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50
Cpadp padp 0 150f
Cpadn padn 0 150f

* INPUT
Rtermp padp vterm 100
Rtermn padn vterm 100
Rvterm vterm 0 1k
Cinp padp 0 50f
Cinn padn 0 50f
