* ==========================================================================
*  stages_bus_two_outer.spice      two outer plate nets on the gate bus
* ==========================================================================

.subckt stages_bus_two_outer RFIN RFX Y VDD VSS BNA
XRF1      Y      X      VSS    rppd w=1u l=0.7u
XCIN1     X      RFIN   cap_cmim w=10u l=10u
XCIN2     X      RFX    cap_cmim w=10u l=10u
XMNA_1    Y      X      VSS    BNA    sg13_lv_nmos w=5u l=0.13u ng=2
XMNA_1_L  VSS    VSS    VSS    BNA    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMNA_1_R  VSS    VSS    VSS    BNA    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMW       Y      VSS    VDD    VDD    sg13_lv_pmos w=1u l=1u ng=1
.ends stages_bus_two_outer
