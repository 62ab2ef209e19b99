* Every held figure of parasitics_sizes.spec 0.1 fF inside its budget:
* X 9.9, Y 19.9 and S 29.9 to ground, X:Y 0.9 and X:S 1.9.
.subckt within RFIN X Y S VDD VSS
XM1 Y X VSS VSS sg13_lv_nmos w=5u l=0.13u
C1 X VSS 6.0f
C2 X VDD 2.0f
C3 X RFIN 1.9f
C4 X Y 0.9f
C5 X S 1.9f
C6 RFIN VSS 2.0f
C7 Y VSS 18.0f
C8 Y S 1.9f
C9 S VSS 28.0f
.ends within
