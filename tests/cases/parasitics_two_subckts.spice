* Two subcircuits, whose nets of the same name are not the same net
* (the second .subckt is line 6).
.subckt first X VSS
C1 X VSS 1.0f
.ends first
.subckt second X VSS
C1 X VSS 2.0f
.ends second
