* Stand-in lna for the sp bench: 25 ohm from RFIN to VSS and a flat gain of 5
* in both gain steps.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
rin    RFIN   VSS    25
eout   RFOUT  VSS    RFIN  VSS  5
.ends lna
