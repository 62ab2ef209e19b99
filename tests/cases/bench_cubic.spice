* Stand-in lna for the ip3 bench: 50 ohm at RFIN and RFOUT = a1 v - a3 v^3 of
* v = v(RFIN). The intercept lies at A^2 = 4 a1/(3 a3) = 1/6 V^2 at RFIN,
* which is 2.22 dBm available from the 50 ohm source.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
.param a1=5 a3=40
rin    RFIN   VSS    50
bout   RFOUT  VSS    v = a1*v(RFIN) - a3*v(RFIN)*v(RFIN)*v(RFIN)
.ends lna
