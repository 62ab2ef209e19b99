* Stand-in lna for the sp bench: 50 ohm in series with 1 pF at RFIN, so S11
* falls over the band, and a gain of 8 through a zero at DC and a pole at
* 4 GHz, so the gain rises.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
.param fz=4g
rin    RFIN   mid    50
cin    mid    VSS    1p
ebuf   a      VSS    RFIN  VSS  1
czero  a      b      {1/(2*3.141592653589793*1k*fz)}
rzero  b      VSS    1k
eout   RFOUT  VSS    b     VSS  8
.ends lna
