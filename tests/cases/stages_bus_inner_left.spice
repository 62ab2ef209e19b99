* ==========================================================================
*  stages_bus_inner_left.spice      three gate-bus capacitors led to trunks
* ==========================================================================

.subckt stages_bus_inner_left Y S VDD VSS BNA
XRF1      Y      X      VSS    rppd w=1u l=0.7u
XCC1      X      Y      cap_cmim w=10u l=10u
XCC2      X      S      cap_cmim w=10u l=10u
XCC3      X      VDD    cap_cmim w=10u l=10u
XMNA_1    Y      X      VSS    BNA    sg13_lv_nmos w=5u l=0.13u ng=2
XMNA_1_L  VSS    VSS    VSS    BNA    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMNA_1_R  VSS    VSS    VSS    BNA    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMW       Y      S      VDD    VDD    sg13_lv_pmos w=1u l=1u ng=1
XMS       S      Y      VSS    VSS    sg13_lv_nmos w=1u l=1u ng=1
.ends stages_bus_inner_left
