.subckt divider_cml ckp ckn qp qn vcc vss vbn

* CLOCK COUPLING AND REBIAS
* The clock is AC-coupled and rebiased at 0.68 vcc, just above the data pair
* emitters, because a lower-level clock taken straight to the clock pair leaves
* the tails near 0.3 V at cold.
XCckp ckp clkp cap_cmim w=10e-6 l=10e-6                 ; 150 fF, about six times the clock pair input
XCckn ckn clkn cap_cmim w=10e-6 l=10e-6                 ; 150 fF, about six times the clock pair input
Cwplatep clkp vss 5.55f                                 ; 1.8 fF bottom plate and 25 um of wire
Cwplaten clkn vss 5.55f                                 ; 1.8 fF bottom plate and 25 um of wire
XRbiasp clkp ref vss rppd w=1e-6 l=7.5e-6               ; 2 kohm, corner near 500 MHz
XRbiasn clkn ref vss rppd w=1e-6 l=7.5e-6               ; 2 kohm, corner near 500 MHz
XRreftop vcc ref vss rppd w=1e-6 l=12e-6                ; 3.2 kohm, ref at 0.68 vcc
XRrefbot ref vss vss rppd w=1e-6 l=26e-6                ; 6.8 kohm, 0.25 mA in the divider
XCref ref vss cap_cmim w=10e-6 l=10e-6                  ; 150 fF, keeps the clock common mode off ref

* MASTER LATCH
* Transparent while the clock is low, fed from the slave with the pair crossed.
XQmt1a mn qn mtrack vss npn13G2 Nx=1   ; two units a side, 1 mA each at full switch
XQmt1b mn qn mtrack vss npn13G2 Nx=1
XQmt2a mp qp mtrack vss npn13G2 Nx=1
XQmt2b mp qp mtrack vss npn13G2 Nx=1
XQmh1a mn mp mhold vss npn13G2 Nx=1   ; regeneration pair sized as the track pair
XQmh1b mn mp mhold vss npn13G2 Nx=1
XQmh2a mp mn mhold vss npn13G2 Nx=1
XQmh2b mp mn mhold vss npn13G2 Nx=1
XQmc1a mtrack clkn mtail vss npn13G2 Nx=1   ; clock pair
XQmc1b mtrack clkn mtail vss npn13G2 Nx=1
XQmc2a mhold clkp mtail vss npn13G2 Nx=1
XQmc2b mhold clkp mtail vss npn13G2 Nx=1
XRmloadp vcc mp vss rppd w=3.9e-6 l=2e-6          ; 150 ohm, 0.3 V at 2 mA
XRmloadn vcc mn vss rppd w=3.9e-6 l=2e-6          ; 150 ohm, 0.3 V at 2 mA
Cwmp mp vss 3.75f                                ; 25 um of local wire
Cwmn mn vss 3.75f
XQmtail mtail vbn me vss npn13G2 Nx=1 m=8          ; eight units, 2 mA
XRmtail me vss vss rppd w=1e-6 l=1.5e-6 m=8         ; unit degeneration

* SLAVE LATCH
XQst1a qn mp strack vss npn13G2 Nx=1   ; two units a side, 1 mA each at full switch
XQst1b qn mp strack vss npn13G2 Nx=1
XQst2a qp mn strack vss npn13G2 Nx=1
XQst2b qp mn strack vss npn13G2 Nx=1
XQsh1a qn qp shold vss npn13G2 Nx=1   ; regeneration pair sized as the track pair
XQsh1b qn qp shold vss npn13G2 Nx=1
XQsh2a qp qn shold vss npn13G2 Nx=1
XQsh2b qp qn shold vss npn13G2 Nx=1
XQsc1a strack clkp stail vss npn13G2 Nx=1   ; clock pair
XQsc1b strack clkp stail vss npn13G2 Nx=1
XQsc2a shold clkn stail vss npn13G2 Nx=1
XQsc2b shold clkn stail vss npn13G2 Nx=1
XRsloadp vcc qp vss rppd w=3.9e-6 l=2e-6          ; 150 ohm, 0.3 V at 2 mA
XRsloadn vcc qn vss rppd w=3.9e-6 l=2e-6          ; 150 ohm, 0.3 V at 2 mA
XQstail stail vbn se vss npn13G2 Nx=1 m=8          ; eight units, 2 mA
XRstail se vss vss rppd w=1e-6 l=1.5e-6 m=8         ; unit degeneration
.ends divider_cml
