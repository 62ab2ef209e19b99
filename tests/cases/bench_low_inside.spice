* Stand-in lna for the sp bench: 100 ohm at RFIN, a flat gain of 5 at
* GAIN = 0, and at GAIN = VDD a gain of 5.37 through a zero at DC and a pole
* at 8 GHz (about 5.5 dB at 3 GHz rising to 9.1 dB at 5 GHz).
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
.param fz=8g
rin    RFIN   VSS    100
ehigh  high   VSS    RFIN  VSS  5
ebuf   a      VSS    RFIN  VSS  5.37
czero  a      low    {1/(2*3.141592653589793*1k*fz)}
rzero  low    VSS    1k
bout   RFOUT  VSS    v = (v(high)*(v(VDD) - v(GAIN)) + v(low)*v(GAIN))/v(VDD)
.ends lna
