* Hand-written case of the current-path check: the netlist of
* resistance_paths.spice without any wire resistor, as an extraction with
* capacitance only writes it.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
X1 y x VSSS bna sg13_lv_nmos w=2.5u l=0.13u
X2 rfout s VSSS bnd sg13_lv_nmos w=2.5u l=0.13u
X3 y pga VDD bpa sg13_lv_pmos w=2.5u l=0.13u
X4 VSSS eni nft VSS sg13_lv_nmos w=2.5u l=0.13u
X5 pb pb VDD bpa sg13_lv_pmos w=2.5u l=0.13u
.ends lna
