* A capacitor line without its value (line 5).
.subckt garbled_line X VSS
C1 X VSS 1.0f

C2 X VSS
.ends garbled_line
