* First part of the sum case, in farads: RFIN, X and Y, with Y 12.0 fF to
* ground, inside its budget alone.
.subckt part_a RFIN X Y VDD VSS
C1 X VSS 5.0e-15
C2 RFIN VSS 2.0e-15
C3 Y VSS 1.2e-14
C4 X Y 0.5e-15
.ends part_a
