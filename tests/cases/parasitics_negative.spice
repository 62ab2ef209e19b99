* A negative capacitor (line 4).
.subckt negative X VSS
C1 X VSS 1.0f
C2 X VSS -0.5f
.ends negative
