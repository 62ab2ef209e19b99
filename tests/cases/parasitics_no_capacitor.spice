* A subcircuit of devices alone, as an extraction that wrote no parasitics.
.subckt no_capacitor X Y VDD VSS
XM1 Y X VSS VSS sg13_lv_nmos w=5u l=0.13u
XM2 Y X VDD VDD sg13_lv_pmos w=10u l=0.13u
.ends no_capacitor
