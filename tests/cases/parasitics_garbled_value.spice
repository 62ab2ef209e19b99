* A capacitor whose value has an unknown suffix (line 4).
.subckt garbled_value X VSS
C1 X VSS 1.0f
C2 X VSS 1.2q
.ends garbled_value
