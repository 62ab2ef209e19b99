* Stand-in lna for the sp bench: 100 ohm at RFIN, a flat gain of 5 at
* GAIN = 0, and at GAIN = VDD a gain of 5.36 through a pole at 2.66 GHz
* (about 11, 9.5 and 8 dB at 3, 4 and 5 GHz).
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
.param fp=2.66g
rin    RFIN   VSS    100
ehigh  high   VSS    RFIN  VSS  5
ebuf   a      VSS    RFIN  VSS  5.36
rpole  a      low    1k
cpole  low    VSS    {1/(2*3.141592653589793*1k*fp)}
bout   RFOUT  VSS    v = (v(high)*(v(VDD) - v(GAIN)) + v(low)*v(GAIN))/v(VDD)
.ends lna
