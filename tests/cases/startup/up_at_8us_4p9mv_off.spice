* Stand-in OTA for the start-up deck's own tests: out at 0 V until 8 us, then 4.9 mV over inp, just inside the 5 mV band.
* Not a circuit: a behavioural source for out, and resistors for the nets the deck reaches (ibias,
* inn, and the bias nodes its .ic holds). Ports, in order: vdd vss inp inn out ibias.
.subckt ota vdd vss inp inn out ibias
Bout out vss V = time > 8u ? v(inp) + 4.9m : 0
Rinn inn vss 1G
Rbias ibias vss 1Meg
Rvbnc vbnc vss 1Meg
Rvbp vbp vss 1Meg
Rvbpc vbpc vss 1Meg
.ends ota
