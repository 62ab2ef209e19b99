* ==========================================================================
*  stages_bus.spice      input array on its gate bus, with its capacitors
* ==========================================================================

.subckt stages_bus RFIN Y S VDD VSS BNA BNB PGA
XRF1      Y      X      VSS    rppd w=1u l=0.7u
XRPG1     PGA    VDD    VSS    rppd w=0.5u l=5u
XCIN1     X      RFIN   cap_cmim w=12u l=12u
XCIN2     X      RFIN   cap_cmim w=12u l=12u
XCIN3     X      RFIN   cap_cmim w=12u l=12u
XCCA1     X      PGA    cap_cmim w=10u l=10u
XMNA_1    Y      X      VSS    BNA    sg13_lv_nmos w=5u l=0.13u ng=2
XMNA_1_L  VSS    VSS    VSS    BNA    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMNA_1_R  VSS    VSS    VSS    BNA    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMNB_1    S      X      VSS    BNB    sg13_lv_nmos w=5u l=0.13u ng=2
XMNB_1_L  VSS    VSS    VSS    BNB    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMNB_1_R  VSS    VSS    VSS    BNB    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMPA      Y      PGA    VDD    VDD    sg13_lv_pmos w=2u l=0.13u ng=2
.ends stages_bus
