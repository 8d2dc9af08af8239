* Receive lane: front end, four flash ADCs, clock distribution, ADC 0's first 1:2
* and replica demultiplexer inputs. Supplies come in per block kind so that the
* decks can read each kind's current.
.subckt rx_lane inp inn ckip ckin ckqp ckqn vcc_bias vcc_fe vcc_ck vcc_adc vcc_div vcc_dmx vss

* BIAS
Xbias vcc_bias vss vbn vbg bias

* FRONT END
Xfe inp inn vcc_fe vss vbn o0p o0n o1p o1n o2p o2n o3p o3n rx_frontend
Cwo0p o0p vss 8f ; 120 um follower-to-ladder route
Cwo0n o0n vss 8f
Cwo1p o1p vss 8f
Cwo1n o1n vss 8f
Cwo2p o2p vss 8f
Cwo2n o2n vss 8f
Cwo3p o3p vss 8f
Cwo3n o3n vss 8f

* CLOCK INPUTS
XRcki ckip ckim vss rppd w=4e-6 l=0.5e-6 ; 50 ohm, half the 100 ohm clock termination
XRcki2 ckim ckin vss rppd w=4e-6 l=0.5e-6
XRckq ckqp ckqm vss rppd w=4e-6 l=0.5e-6
XRckq2 ckqm ckqn vss rppd w=4e-6 l=0.5e-6
Xcki ckip ckin cip cin vcc_ck vss vbn clock_buffer units=24
Xckq ckqp ckqn cqp cqn vcc_ck vss vbn clock_buffer units=24
Cwcip cip vss 15f ; 200 um to the ADC drivers and the divider
Cwcin cin vss 15f
Cwcqp cqp vss 15f
Cwcqn cqn vss 15f

* ADC CLOCK DRIVERS
* ADC 2 and ADC 3 take I and Q with the pair swapped
Xck0 cip cin k0p k0n vcc_ck vss vbn clock_buffer units=52
Xck1 cqp cqn k1p k1n vcc_ck vss vbn clock_buffer units=52
Xck2 cin cip k2p k2n vcc_ck vss vbn clock_buffer units=52
Xck3 cqn cqp k3p k3n vcc_ck vss vbn clock_buffer units=52
* Each ADC carries its own spine load behind its clock coupling.

* FLASH ADCS
Xadc0 o0p o0n k0p k0n vbg a0b0p a0b0n a0b1p a0b1n a0b2p a0b2n vcc_adc vss vbn flash_adc
Xadc1 o1p o1n k1p k1n vbg a1b0p a1b0n a1b1p a1b1n a1b2p a1b2n vcc_adc vss vbn flash_adc
Xadc2 o2p o2n k2p k2n vbg a2b0p a2b0n a2b1p a2b1n a2b2p a2b2n vcc_adc vss vbn flash_adc
Xadc3 o3p o3n k3p k3n vbg a3b0p a3b0n a3b1p a3b1n a3b2p a3b2n vcc_adc vss vbn flash_adc

* 4 GHZ CLOCK FOR ADC 0
* The retimer takes ADC 0's clock swapped, so it moves on the edge opposite
* to the comparators' update.
Xdiv cip cin dvp dvn vcc_div vss vbn divider_cml
Xdivq cqp cqn dqp dqn vcc_div vss vbn divider_cml ; dummy, so that Q carries the same load as I
Xret dvp dvn k0n k0p rtp rtn vcc_div vss vbn retimer
Cwdvp dvp vss 10f ; 150 um divider to retimer
Cwdvn dvn vss 10f
Cwrtp rtp vss 15f ; 200 um to three demultiplexers
Cwrtn rtn vss 15f

* ADC 0 FIRST 1:2
Xd0 a0b0p a0b0n rtp rtn d0q0p d0q0n d0q1p d0q1n vcc_dmx vss vbn demux_cml units=12
Xd1 a0b1p a0b1n rtp rtn d1q0p d1q0n d1q1p d1q1n vcc_dmx vss vbn demux_cml units=12
Xd2 a0b2p a0b2n rtp rtn d2q0p d2q0n d2q1p d2q1n vcc_dmx vss vbn demux_cml units=12

* STATIC CLOCK FOR LOAD REPLICAS
* The second 1:2 level and the other ADCs' demultiplexers are represented by
* their input stages only, with their clock pairs held at fixed levels.
XRhp1 vcc_dmx holdp vss rppd w=1e-6 l=10e-6 ; hold p about vcc - 0.85 V
XRhp2 holdp vss vss rppd w=1e-6 l=19.4e-6
XRhn1 vcc_dmx holdn vss rppd w=1e-6 l=10e-6 ; hold n about vcc - 1.15 V
XRhn2 holdn vss vss rppd w=1e-6 l=11.7e-6

* SECOND-LEVEL INPUTS ON ADC 0
Xl00 d0q0p d0q0n holdp holdn vcc_dmx vss vbn demux_cml_input units=6
Xl01 d0q1p d0q1n holdp holdn vcc_dmx vss vbn demux_cml_input units=6
Xl10 d1q0p d1q0n holdp holdn vcc_dmx vss vbn demux_cml_input units=6
Xl11 d1q1p d1q1n holdp holdn vcc_dmx vss vbn demux_cml_input units=6
Xl20 d2q0p d2q0n holdp holdn vcc_dmx vss vbn demux_cml_input units=6
Xl21 d2q1p d2q1n holdp holdn vcc_dmx vss vbn demux_cml_input units=6

* REPLICA FIRST 1:2 INPUTS ON ADC 1 TO 3
Xr10 a1b0p a1b0n holdp holdn vcc_dmx vss vbn demux_cml_input units=12
Xr11 a1b1p a1b1n holdp holdn vcc_dmx vss vbn demux_cml_input units=12
Xr12 a1b2p a1b2n holdp holdn vcc_dmx vss vbn demux_cml_input units=12
Xr20 a2b0p a2b0n holdp holdn vcc_dmx vss vbn demux_cml_input units=12
Xr21 a2b1p a2b1n holdp holdn vcc_dmx vss vbn demux_cml_input units=12
Xr22 a2b2p a2b2n holdp holdn vcc_dmx vss vbn demux_cml_input units=12
Xr30 a3b0p a3b0n holdp holdn vcc_dmx vss vbn demux_cml_input units=12
Xr31 a3b1p a3b1n holdp holdn vcc_dmx vss vbn demux_cml_input units=12
Xr32 a3b2p a3b2n holdp holdn vcc_dmx vss vbn demux_cml_input units=12

* ENCODER OUTPUT ROUTES
Cwa0b0p a0b0p vss 10f ; 150 um encoder to demultiplexer
Cwa0b0n a0b0n vss 10f
Cwa0b1p a0b1p vss 10f
Cwa0b1n a0b1n vss 10f
Cwa0b2p a0b2p vss 10f
Cwa0b2n a0b2n vss 10f
Cwa1b0p a1b0p vss 10f
Cwa1b0n a1b0n vss 10f
Cwa1b1p a1b1p vss 10f
Cwa1b1n a1b1n vss 10f
Cwa1b2p a1b2p vss 10f
Cwa1b2n a1b2n vss 10f
Cwa2b0p a2b0p vss 10f
Cwa2b0n a2b0n vss 10f
Cwa2b1p a2b1p vss 10f
Cwa2b1n a2b1n vss 10f
Cwa2b2p a2b2p vss 10f
Cwa2b2n a2b2n vss 10f
Cwa3b0p a3b0p vss 10f
Cwa3b0n a3b0n vss 10f
Cwa3b1p a3b1p vss 10f
Cwa3b1n a3b1n vss 10f
Cwa3b2p a3b2p vss 10f
Cwa3b2n a3b2n vss 10f
.ends rx_lane
