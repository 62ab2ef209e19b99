* Hand-written case of the current-path check: a wire resistor without its
* value.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
X1 y x VSSS__l1xt1 bna sg13_lv_nmos w=2.5u l=0.13u
R1 VSSS__l1xt1 VSSS__l1xn1
.ends lna
