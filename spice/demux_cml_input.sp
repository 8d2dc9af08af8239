* Input stages of demux_cml alone, the first latch of each path, for the replicas whose
* clocks are held. The data pairs, their loads and tails match demux_cml exactly.
.subckt demux_cml_input dp dn ckp ckn vcc vss vbn units=12
.param share={units/5}
.param tails={ceil(units/5)}
.param wtail={1u*share/(1-0.2307*ln(share/tails))}
.param wload={1u*share}

* EVEN PATH
XRla1p vcc a1p vss rppd w={wload} l=4.37u       ; 1.2 k at one unit, scaled by width for 0.3 V
XRla1n vcc a1n vss rppd w={wload} l=4.37u
XQda1a a1n dp a1s vss npn13G2 Nx=1              ; data pair, Nx=1 keeps the input load low
XQda1b a1p dn a1s vss npn13G2 Nx=1
XQha1a a1n a1p a1h vss npn13G2 Nx=1             ; hold pair, gain above 1 at 0.3 V swing
XQha1b a1p a1n a1h vss npn13G2 Nx=1
XQca1a a1s ckn a1t vss npn13G2 Nx=3             ; Nx=3 keeps the tail at 0.4 V at cold through each clock crossing
XQca1b a1h ckp a1t vss npn13G2 Nx=3
XQta1 a1t vbn a1e vss npn13G2 Nx=1 m={tails}    ; whole devices, current set by the resistor
XRta1 a1e vss vss rppd w={wtail} l=1.5u         ; tail degeneration, width sets the current

* ODD PATH
XRlb1p vcc b1p vss rppd w={wload} l=4.37u       ; 1.2 k at one unit, scaled by width for 0.3 V
XRlb1n vcc b1n vss rppd w={wload} l=4.37u
XQdb1a b1n dp b1s vss npn13G2 Nx=1              ; data pair, Nx=1 keeps the input load low
XQdb1b b1p dn b1s vss npn13G2 Nx=1
XQhb1a b1n b1p b1h vss npn13G2 Nx=1             ; hold pair, gain above 1 at 0.3 V swing
XQhb1b b1p b1n b1h vss npn13G2 Nx=1
XQcb1a b1s ckp b1t vss npn13G2 Nx=3             ; Nx=3 keeps the tail at 0.4 V at cold through each clock crossing
XQcb1b b1h ckn b1t vss npn13G2 Nx=3
XQtb1 b1t vbn b1e vss npn13G2 Nx=1 m={tails}    ; whole devices, current set by the resistor
XRtb1 b1e vss vss rppd w={wtail} l=1.5u         ; tail degeneration, width sets the current

* WIRE LOADS
Cwa1p a1p vss 3f                                ; 20 um
Cwa1n a1n vss 3f                                ; 20 um
Cwb1p b1p vss 3f                                ; 20 um
Cwb1n b1n vss 3f                                ; 20 um
.ends demux_cml_input
