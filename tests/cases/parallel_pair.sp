.subckt parallel_pair inp inn outp outn vcc vss vbn
XRlp vcc outp vss rppd w=1e-6 l=4.37e-6
XRlp2 vcc outp vss rppd w=1e-6 l=4.37e-6
XRln vcc outn vss rppd w=1e-6 l=4.37e-6
XRln2 vcc outn vss rppd w=1e-6 l=4.37e-6
XQpa outn inp tail vss npn13G2 Nx=1
XQpb outn inp tail vss npn13G2 Nx=1
XQpc outn inp tail vss npn13G2 Nx=1
XQna outp inn tail vss npn13G2 Nx=1
XQnb outp inn tail vss npn13G2 Nx=1
XQnc outp inn tail vss npn13G2 Nx=1
XQt1 tail vbn te vss npn13G2 Nx=2
XQt2 tail vbn te vss npn13G2 Nx=2
XRt te vss vss rppd w=2e-6 l=1.5e-6
Cwp outp vss 5f
Cwn outn vss 5f
.ends parallel_pair

.subckt two_pairs inp inn outp outn vcc vss vbn
Xa inp inn mp mn vcc vss vbn parallel_pair
Xb mp mn outp outn vcc vss vbn parallel_pair
.ends two_pairs
