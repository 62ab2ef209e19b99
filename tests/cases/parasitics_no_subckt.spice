* Capacitors outside any subcircuit.
C1 X VSS 1.0f
C2 X Y 0.5f
