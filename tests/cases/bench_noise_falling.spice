* Stand-in lna for the noise bench: 50 ohm and 2.65 nH in series from RFIN to VSS,
* so the noise figure falls over the band.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
rin    RFIN   mid    50
lin    mid    VSS    2.65n
eout   RFOUT  VSS    RFIN  VSS  1
.ends lna
