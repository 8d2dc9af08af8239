rl measurement case with a matched termination
* 50 ohm a side to a common node, no pads, so the input reads 100 ohm at every frequency.

* DRIVER
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac 0.5 180
Rsp srcp padp 50
Rsn srcn padn 50

* INPUT
Rtermp padp vterm 50
Rtermn padn vterm 50
Rvterm vterm 0 1k
