* Stand-in lna for the sp bench: 50 ohm parallel 0.5 pF at RFIN, so S11 rises
* over the band, and a gain of 8 through a pole at 4 GHz, so the gain falls.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
.param fp=4g
rin    RFIN   VSS    50
cin    RFIN   VSS    0.5p
ebuf   a      VSS    RFIN  VSS  1
rpole  a      b      1k
cpole  b      VSS    {1/(2*3.141592653589793*1k*fp)}
eout   RFOUT  VSS    b     VSS  8
.ends lna
