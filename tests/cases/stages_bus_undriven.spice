* ==========================================================================
*  stages_bus_undriven.spice      a gate-bus capacitor and no device on X
* ==========================================================================

.subckt stages_bus_undriven RFIN Y VDD VSS
XCIN1     X      RFIN   cap_cmim w=10u l=10u
XRY1      Y      VSS    VSS    rppd w=0.5u l=5u
XMW       Y      VSS    VDD    VDD    sg13_lv_pmos w=1u l=1u ng=1
.ends stages_bus_undriven
