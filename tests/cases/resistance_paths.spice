* Hand-written case of the current-path check: two NMOS tiles of stage A
* and D on VSSS, one PMOS tile of A on VDD, the footer's drain and the
* stage mirror, with a ladder of wire resistors on VSSS, VDD, NFT and X.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
X1 y x VSSS__l1xt1 bna sg13_lv_nmos w=2.5u l=0.13u
X2 rfout s VSSS__l1xt2 bnd sg13_lv_nmos w=2.5u l=0.13u
X3 y pga VDD__l2xt1 bpa sg13_lv_pmos w=2.5u l=0.13u
X4 VSSS__l1xt0 eni nft VSS sg13_lv_nmos w=2.5u l=0.13u
X5 pb pb VDD__l2xt0 bpa sg13_lv_pmos w=2.5u l=0.13u
R1 VSSS__l1xt1 VSSS__l1xn1 2.0
R2 VSSS__l1xn1 VSSS__l1xt0 1.0
R3 VSSS__l1xt2 VSSS__l1xn1 3.0
R4 VSSS__l1xt2 VSSS__l1xt0 6.0
R5 VDD__l2xt1 VDD__l2xt0 4.0
R6 nft nft__l3xn1 0.5
R7 x x__l4xn1 0.5
.ends lna
