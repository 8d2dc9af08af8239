.subckt clock_buffer ckp ckn outp outn vcc vss vbn units=52
.param pair={floor(units*0.375)}
.param follower={floor((units-pair-1)/2)}

* INPUT COUPLING AND REBIAS
* The clock is AC-coupled and rebiased at 0.76 vcc because a lower-level
* input taken straight to the pair leaves its tail near 0.3 V at cold.
XCinp ckp basep cap_cmim w=14e-6 l=14e-6                ; 300 fF, about six times the pair input
XCinn ckn basen cap_cmim w=14e-6 l=14e-6                ; 300 fF, about six times the pair input
Cwplatep basep vss 8.9f                                 ; 2.9 fF bottom plate and 40 um of wire
Cwplaten basen vss 8.9f                                 ; 2.9 fF bottom plate and 40 um of wire
XRbiasp basep ref vss rppd w=1e-6 l=7.5e-6             ; 2 kohm, corner near 300 MHz, base current drop under 20 mV
XRbiasn basen ref vss rppd w=1e-6 l=7.5e-6             ; 2 kohm, corner near 300 MHz, base current drop under 20 mV
XRreftop vcc ref vss rppd w=1e-6 l=9e-6                 ; 2.4 kohm over 7.6 kohm, ref at 0.76 vcc
XRrefbot ref vss vss rppd w=1e-6 l=29e-6                ; 7.6 kohm, 0.25 mA in the divider
XCref ref vcc cap_cmim w=10e-6 l=10e-6                  ; 150 fF, holds ref to vcc at the clock rate

* SWITCHING PAIR
XQ1a xn basep tail vss npn13G2 Nx=1                     ; six units a side, near peak fT at 52 units
XQ1b xn basep tail vss npn13G2 Nx=1
XQ1c xn basep tail vss npn13G2 Nx=1
XQ1d xn basep tail vss npn13G2 Nx=1
XQ1e xn basep tail vss npn13G2 Nx=1
XQ1f xn basep tail vss npn13G2 Nx=1
XQ2a xp basen tail vss npn13G2 Nx=1
XQ2b xp basen tail vss npn13G2 Nx=1
XQ2c xp basen tail vss npn13G2 Nx=1
XQ2d xp basen tail vss npn13G2 Nx=1
XQ2e xp basen tail vss npn13G2 Nx=1
XQ2f xp basen tail vss npn13G2 Nx=1
XRloadp vcc xp vss rppd w={pair*0.44e-6} l=2e-6         ; 0.33 V at pair x 0.25 mA, scales with the tail
XRloadn vcc xn vss rppd w={pair*0.44e-6} l=2e-6         ; 0.33 V at pair x 0.25 mA, scales with the tail
Cwloadp xp vss 4.5f                                     ; 30 um to the followers
Cwloadn xn vss 4.5f                                     ; 30 um to the followers

XQtail tail vbn etail vss npn13G2 Nx=1 m={pair}         ; pair tail
XRtail etail vss vss rppd w=1e-6 l=1.5e-6 m={pair}      ; unit degeneration

* OUTPUT FOLLOWERS
XQ3a vcc xp outp vss npn13G2 Nx=1                       ; four units a side, 1 mA each at 52 units
XQ3b vcc xp outp vss npn13G2 Nx=1
XQ3c vcc xp outp vss npn13G2 Nx=1
XQ3d vcc xp outp vss npn13G2 Nx=1
XQ4a vcc xn outn vss npn13G2 Nx=1
XQ4b vcc xn outn vss npn13G2 Nx=1
XQ4c vcc xn outn vss npn13G2 Nx=1
XQ4d vcc xn outn vss npn13G2 Nx=1

* A series resistor drops 0.3 V ahead of each follower sink so that its
* Vce stays under 1.6 V at the fast corner.
XRdropp outp sinkp vss rppd w={follower*0.49e-6} l=2e-6   ; 0.3 V at follower x 0.25 mA
XRdropn outn sinkn vss rppd w={follower*0.49e-6} l=2e-6   ; 0.3 V at follower x 0.25 mA
XQsinkp sinkp vbn esinkp vss npn13G2 Nx=1 m={follower}    ; follower sink
XQsinkn sinkn vbn esinkn vss npn13G2 Nx=1 m={follower}    ; follower sink
XRsinkp esinkp vss vss rppd w=1e-6 l=1.5e-6 m={follower}  ; unit degeneration
XRsinkn esinkn vss vss rppd w=1e-6 l=1.5e-6 m={follower}  ; unit degeneration
.ends clock_buffer
