* X 0.3 fF (10.3 fF) and Y 0.1 fF (20.1 fF) past their budgets.
.subckt worst_first RFIN X Y S VDD VSS
XM1 Y X VSS VSS sg13_lv_nmos w=5u l=0.13u
C1 X VSS 6.0f
C2 X VDD 2.4f
C3 X RFIN 1.9f
C4 X Y 0.9f
C5 X S 1.9f
C6 RFIN VSS 2.0f
C7 Y VSS 18.2f
C8 Y S 1.9f
C9 S VSS 28.0f
.ends worst_first
