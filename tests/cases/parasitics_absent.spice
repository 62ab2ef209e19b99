* The netlist of parasitics_within.spice without S, as lna_input lacks Z.
.subckt absent RFIN X Y VDD VSS
XM1 Y X VSS VSS sg13_lv_nmos w=5u l=0.13u
C1 X VSS 6.0f
C2 X VDD 2.0f
C3 X RFIN 1.9f
C4 X Y 0.9f
C6 RFIN VSS 2.0f
C7 Y VSS 18.0f
.ends absent
