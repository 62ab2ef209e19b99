* X and Y cut into pieces as resistance extraction writes them; X holds
* 9.9 fF to ground, and the 5 fF between its two pieces lies within X.
.subckt pieces RFIN X Y S VDD VSS
C1 X__1 VSS 3.0f
C2 X__2 VSS 3.0f
C3 X__1 X__2 5.0f
C4 X__2 VDD 3.9f
C5 Y__a VSS 10.0f
C6 Y__b S 1.0f
C7 X__1 Y__b 0.4f
C8 S VSS 3.0f
C9 RFIN VSS 1.0f
.ends pieces
