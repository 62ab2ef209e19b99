* Stand-in lna for the sp bench: GAIN = 0 gives 100 ohm and a gain of 5,
* GAIN = VDD gives 75 ohm and a gain of 2, both flat.
.subckt lna RFIN RFOUT EN PD GAIN VDD VSS
bin    RFIN   VSS    i = v(RFIN)*((v(VDD) - v(GAIN))/100 + v(GAIN)/75)/v(VDD)
bout   RFOUT  VSS    v = v(RFIN)*((v(VDD) - v(GAIN))*5 + v(GAIN)*2)/v(VDD)
.ends lna
