* Stand-in lna for the sp bench: 100 ohm at RFIN and a gain of 5 through a
* series RLC low-pass of Q = 2 at 12 GHz, whose peak lies above the band.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
.param f0=12g q=2 l0=1n c0={1/((2*3.141592653589793*f0)^2*l0)} r0={sqrt(l0/c0)/q}
rin    RFIN   VSS    100
ebuf   a      VSS    RFIN  VSS  1
rres   a      b      {r0}
lres   b      c      {l0}
cres   c      VSS    {c0}
eout   RFOUT  VSS    c     VSS  5
.ends lna
