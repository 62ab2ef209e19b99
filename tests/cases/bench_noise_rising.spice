* Stand-in lna for the noise bench: 50 ohm and 1 pF in series from RFIN to VSS,
* so the noise figure rises over the band.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
rin    RFIN   mid    50
cin    mid    VSS    1p
eout   RFOUT  VSS    RFIN  VSS  1
.ends lna
