* Written by hand: an extracted-style sfbb_inv with lower-case nets, body
* pieces, continuation lines and a second subcircuit that is not the cell.
.subckt other_cell a b
X0 a b a bn sg13_lv_nmos w=1u l=0.13u
.ends other_cell

.subckt sfbb_inv IN OUT PD PDB VDD VSS
X0 OUT IN VSS bn__1 sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u
+ w=2.5u l=0.13u pre_layout=0
X1 VSS VSS VSS bn sg13_lv_nmos ad=0.85p pd=5.68u w=2.5u l=0.13u pre_layout=0
X2 OUT IN VDD bp sg13_lv_pmos ad=0.475p pd=2.88u w=2.5u l=0.13u pre_layout=0
X3 OUT IN VSS VSS sg13_lv_nmos w=2.5u l=0.13u pre_layout=0
X4 VDD VDD VDD bpx sg13_lv_pmos w=2.5u l=0.13u pre_layout=0
X5 bn net_1 VSS rppd l=10u w=0.5u b=0
R0 bn bn__1 0.5
.ends sfbb_inv
