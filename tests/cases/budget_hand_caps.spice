* ============================================================================
*  budget_hand_caps.spice      layout budget of the resized design, by hand
* ============================================================================
* Written by hand from the budget of specs/lna.spec and the cap_cmim of
* specs/lna_sizes.spec (plates of 7.136 aF/um2 and 27.527 aF/um on the MIM
* side grown by 0.6 um each way), to be put before the .ends of the plain
* schematic.  It must be written again when either file changes.

* bottom plates: CIN 4 x 1.625 pF, couplings 0.5 pF a unit, steps 1.2 pF
CHRFIN   RFIN   VSS    48.3f
CHPGA    PGA    VSS    13.6f
CHPGB    PGB    VSS    11.3f
CHPGC1   PGC1   VSS    3.9f
CHPGL    PGL    VSS    3.9f
CHPGC2   PGC2   VSS    3.0f
CHPGD    PGD    VSS    12.8f
CHNGA    NGA    VSS    9.45f
CHNGC    NGC    VSS    9.45f

* wiring
CWRFIN   RFIN   VSS    15f
CWX      X      VSS    35f
CWY      Y      VSS    10f
CWZ      Z      VSS    10f
CWS      S      VSS    15f
CWRFOUT  RFOUT  VSS    10f
CWPGA    PGA    VSS    5f
CWPGB    PGB    VSS    5f
CWPGC1   PGC1   VSS    5f
CWPGL    PGL    VSS    5f
CWPGC2   PGC2   VSS    5f
CWPGD    PGD    VSS    5f
CWNGA    NGA    VSS    5f
CWNGC    NGC    VSS    5f
CKXY     X      Y      1f
CKXS     X      S      1f
CKSY     S      Y      1f
CKSZ     S      Z      1f
CKYZ     Y      Z      1f
CKSRFOUT S      RFOUT  1f
