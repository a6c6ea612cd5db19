* Stand-in OTA for the start-up deck's own tests: out on inp from 3 us to 8 us, at 0 V from 8 us to 12 us, then on inp again.
* Not a circuit: a behavioural source for out, and resistors for the nets the deck reaches (ibias,
* inn, and the bias nodes its .ic holds). Ports, in order: vdd vss inp inn out ibias.
.subckt ota vdd vss inp inn out ibias
Bout out vss V = (time > 3u && time < 8u) || time > 12u ? v(inp) : 0
Rinn inn vss 1G
Rbias ibias vss 1Meg
Rvbnc vbnc vss 1Meg
Rvbp vbp vss 1Meg
Rvbpc vbpc vss 1Meg
.ends ota
