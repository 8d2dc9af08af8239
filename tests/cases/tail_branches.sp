.subckt branch_pair inp inn outp outn vcc vss vbn
XRlp vcc outp vss rppd w=1e-6 l=2.37e-6
XRln vcc outn vss rppd w=1e-6 l=2.37e-6
XQpa outn inp tail vss npn13G2 Nx=1
XQna outp inn tail vss npn13G2 Nx=1
XQt1 tail vbn te1 vss npn13G2 Nx=1
XRt1 te1 vss vss rppd w=1e-6 l=1.5e-6
XQt2 tail vbn te2 vss npn13G2 Nx=1
XRt2 te2 vss vss rppd w=1e-6 l=1.5e-6
XQt3 tail vbn te3 vss npn13G2 Nx=1
XRt3 te3 vss vss rppd w=1e-6 l=1.5e-6
XQt4 tail vbn te4 vss npn13G2 Nx=1
XRt4 te4 vss vss rppd w=2e-6 l=1.5e-6
XQs1 outp vbn se vss npn13G2 Nx=1
XRs1 se vss vss rppd w=1e-6 l=1.5e-6
Cws se vss 2f
XQs2 outn vbn se2 vss npn13G2 Nx=1
XRs2 se2 vss vss rppd w=1e-6 l=1.5e-6
Cwp outp vss 5f
Cwn outn vss 5f
.ends branch_pair

.subckt two_branch_pairs inp inn outp outn vcc vss vbn
Xa inp inn mp mn vcc vss vbn branch_pair
Xb mp mn outp outn vcc vss vbn branch_pair
.ends two_branch_pairs
