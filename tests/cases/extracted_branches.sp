.subckt extracted_pair inp inn outp outn vcc vss vbn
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
XQs1 outp vbn se1 vss npn13G2 Nx=1
XRs1 se1 vss vss rppd w=1e-6 l=1.5e-6
XQs2 outp vbn se2 vss npn13G2 Nx=1
XRs2 se2 vss vss rppd w=1e-6 l=1.5e-6
XQs3 outn vbn se3 vss npn13G2 Nx=1
XRs3 se3 vss vss rppd w=1e-6 l=1.5e-6
XQs4 outn vbn se4 vss npn13G2 Nx=1
XRs4 se4 vss vss rppd w=1e-6 l=1.5e-6
C0 te1 vss 0.31fF
C1 te2 vss 0.31fF
C2 te3 vss 0.31fF
C3 tail vss 1.2f
C4 tail vss 0.8f
C5 outp outn 0.42f
C6 se1 vss 0.25f
C7 se2 vss 0.27f
C8 se3 vss 0.25f
C9 se4 vss 0.25f
C10 se3 se4 0.05f
C11 outp vss 3.1f
C12 outn vss 3.3f
.ends extracted_pair

.subckt two_extracted_pairs inp inn outp outn vcc vss vbn
Xa inp inn mp mn vcc vss vbn extracted_pair
Xb mp mn outp outn vcc vss vbn extracted_pair
.ends two_extracted_pairs
