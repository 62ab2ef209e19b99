* Stand-in lna for the sp bench: 100 ohm at RFIN, a flat gain of 5 at
* GAIN = 0, and at GAIN = VDD a gain of 5.61 through two poles at 3.015 GHz
* (about 9, 6.2 and 3.5 dB at 3, 4 and 5 GHz).
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
.param fp=3.015g
rin    RFIN   VSS    100
ehigh  high   VSS    RFIN  VSS  5
ebuf   a      VSS    RFIN  VSS  5.61
rpole1 a      b      1k
cpole1 b      VSS    {1/(2*3.141592653589793*1k*fp)}
ebuf2  c      VSS    b     VSS  1
rpole2 c      low    1k
cpole2 low    VSS    {1/(2*3.141592653589793*1k*fp)}
bout   RFOUT  VSS    v = (v(high)*(v(VDD) - v(GAIN)) + v(low)*v(GAIN))/v(VDD)
.ends lna
