* Magic's spelling: internal nets in lower case and the ground written as
* vss, gnd and 0; X holds 9.9 fF to ground.
.subckt case RFIN VDD vss
C1 x vss 6.0f
C2 X gnd 2.0f
C3 x 0 1.9f
C4 x y 0.6f
C5 Y S 2.0f
C6 rfin Gnd 1.0f
C7 s VSS 5.0f
.ends case
