.subckt bias vcc vss vbn vbg

* DELTA-VBE PAIR
* Four against 32 unit instances keep the pair's random offset near 1.4 mV (10% IS per instance).
XQa1 colla core ptat vss npn13G2 Nx=1 ; 12.5 uA a unit
XQa2 colla core ptat vss npn13G2 Nx=1 ; 12.5 uA a unit
XQa3 colla core ptat vss npn13G2 Nx=1 ; 12.5 uA a unit
XQa4 colla core ptat vss npn13G2 Nx=1 ; 12.5 uA a unit
XQb1 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb2 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb3 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb4 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb5 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb6 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb7 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb8 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb9 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb10 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb11 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb12 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb13 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb14 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb15 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb16 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb17 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb18 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb19 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb20 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb21 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb22 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb23 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb24 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb25 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb26 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb27 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb28 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb29 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb30 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb31 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XQb32 collb core emitb vss npn13G2 Nx=1 ; eight times the area of Qa
XR2 emitb ptat vss rppd w=2e-6 l=7.97e-6 ; 53 mV over 1.07k sets 50 uA a side
XR1 ptat vss vss rppd w=2e-6 l=22.58e-6 ; scales the PTAT term to the zero-TC point

* MIRROR LOAD
XMPa colla colla vcc vcc sg13_hv_pmos w=40e-6 l=2e-6 ng=4 as=1.36e-11 ad=1.36e-11 ps=42.7e-6 pd=42.7e-6 ; long channel for ratio accuracy
XMPb collb colla vcc vcc sg13_hv_pmos w=40e-6 l=2e-6 ng=4 as=1.36e-11 ad=1.36e-11 ps=42.7e-6 pd=42.7e-6 ; same as MPa

* OUTPUT STAGE
XMPo ref collb vcc vcc sg13_hv_pmos w=200e-6 l=2e-6 ng=20 as=6.8e-11 ad=6.8e-11 ps=213e-6 pd=213e-6 ; five times MPa so collb sits near colla
* The core settles at its zero-TC point near 1.04 V and the divider lifts ref to 1.2 V.
XRrefa ref core vss rppd w=2e-6 l=4.67e-6 ; upper divider leg
XRrefb core vss vss rppd w=2e-6 l=31.74e-6 ; 4.8k in all, so ref over it is the 0.25 mA reference
XRz collb comp vss rppd w=1e-6 l=3.6e-6 ; 1k, above 1/gm of MPo so the zero of Cc stays in the left half-plane
XCc comp ref cap_cmim w=50e-6 l=50e-6 ; Miller compensation, about 3.7 pF

* START-UP
* MPsu holds su high until ref passes about 0.8 V, then MNdet pulls it low and MNsu lets go of collb.
XMPsu su vss vcc vcc sg13_hv_pmos w=0.5e-6 l=20e-6 ng=1 as=1.7e-13 ad=1.7e-13 ps=2.68e-6 pd=2.68e-6 ; weak pull-up, about 2 uA
XMNdet su ref vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 ; trips well below 1.2 V
XMNsu collb su vss vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 ; pulls collb low at power-up

* VBG BUFFER
* Loads on vbg would add to the current of MPo and so to every tail, so vbg gets its own unity-gain buffer.
XQba1 bufo ref bufe vss npn13G2 Nx=1 ; buffer input, four units a side for offset
XQba2 bufo ref bufe vss npn13G2 Nx=1 ; buffer input, four units a side for offset
XQba3 bufo ref bufe vss npn13G2 Nx=1 ; buffer input, four units a side for offset
XQba4 bufo ref bufe vss npn13G2 Nx=1 ; buffer input, four units a side for offset
XQbb1 bufd vbg bufe vss npn13G2 Nx=1 ; buffer feedback side
XQbb2 bufd vbg bufe vss npn13G2 Nx=1 ; buffer feedback side
XQbb3 bufd vbg bufe vss npn13G2 Nx=1 ; buffer feedback side
XQbb4 bufd vbg bufe vss npn13G2 Nx=1 ; buffer feedback side
XRbt bufe vss vss rppd w=1e-6 l=30e-6 ; 8k tail, 50 uA with its common mode fixed at vbg
XMPbd bufd bufd vcc vcc sg13_hv_pmos w=40e-6 l=2e-6 ng=4 as=1.36e-11 ad=1.36e-11 ps=42.7e-6 pd=42.7e-6 ; wide for a low Vsg, so Qbb keeps its Vce at 105 C
XMPbo bufo bufd vcc vcc sg13_hv_pmos w=40e-6 l=2e-6 ng=4 as=1.36e-11 ad=1.36e-11 ps=42.7e-6 pd=42.7e-6 ; same as MPbd
XMPx vbg bufo vcc vcc sg13_hv_pmos w=40e-6 l=1e-6 ng=4 as=1.36e-11 ad=1.36e-11 ps=42.7e-6 pd=42.7e-6 ; sources up to 150 uA of load
XRxpd vbg vss vss rppd w=1e-6 l=30e-6 ; 8k, 150 uA keeps MPx well on with no load
XRbz bufo bufc vss rppd w=1e-6 l=15e-6 ; 4k, above 1/gm of MPx so the zero stays in the left half-plane
XCb bufc vbg cap_cmim w=45e-6 l=45e-6 ; Miller compensation, about 3 pF

* TAIL REPLICA
XMPc helper collb vcc vcc sg13_hv_pmos w=200e-6 l=2e-6 ng=20 as=6.8e-11 ad=6.8e-11 ps=213e-6 pd=213e-6 ; copies the current of MPo
XQd helper helper mid vss npn13G2 Nx=1 ; level shift keeps Qr under 1.6 V
XQr mid vbn emitr vss npn13G2 Nx=1 ; one tail unit
XRr emitr vss vss rppd w=1e-6 l=1.5e-6 ; tail unit degeneration
XCh helper vss cap_cmim w=30e-6 l=30e-6 ; dominant pole of the vbn loop, about 1.4 pF

* VBN BUFFER
* Carries the base current of about 1200 tail units, roughly 0.4 mA at typical.
XQf colf helper vbn vss npn13G2 Nx=8 ; up to 3 mA of base current
XRcf vcc colf vss rppd w=4e-6 l=5.9e-6 ; 400 ohm, 0.2 V at the pull-down's 0.5 mA keeps Qf under 1.5 V at fast with no tail on vbn
* The clamp holds the drop across Rcf to one Vbe, so Qf cannot saturate while the operating-point
* search drives vbn far from its value. Without it KLU found no lane operating point at cold.
XQcl vcc vcc colf vss npn13G2 Nx=1 ; nearly off in operation, where Rcf drops 0.62 V at most
XRpd vbn vss vss rppd w=1e-6 l=6.9e-6 ; 0.5 mA minimum follower current
XCn1 vbn vss cap_cmim w=40e-6 l=40e-6 ; vbn decoupling, about 2.4 pF each
XCn2 vbn vss cap_cmim w=40e-6 l=40e-6 ; vbn decoupling, about 2.4 pF each
XCn3 vbn vss cap_cmim w=40e-6 l=40e-6 ; vbn decoupling, about 2.4 pF each
XCn4 vbn vss cap_cmim w=40e-6 l=40e-6 ; vbn decoupling, about 2.4 pF each
.ends bias
