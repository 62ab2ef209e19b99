* Stand-in lna for the noise bench: 50 ohm from RFIN to VSS, RFOUT follows RFIN.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
rin    RFIN   VSS    50
eout   RFOUT  VSS    RFIN  VSS  1
.ends lna
