* ---- SWITCH MODEL: the project's one, for every bench and study deck
* on above 0.5 V at its control pins, off below; no hysteresis. ron 1 kohm settles the largest
* capacitor of a study (C_P + C_OSA, 8 pF) in 8 ns, thousands of time constants inside a phase.
* roff 1e18 ohm: ngspice's default roff (1/gmin = 1e12 ohm) drains 20 fF by 0.5 % in a 100 us
* half period, as much as the whole gain-error limit.
.model bench_switch sw(vt=0.5 vh=0 ron=1e3 roff=1e18)
* with 1e-18 S across open switches ngspice's default Sparse solver failed the OSA-CLS study deck
* (node voltages of 1e26 V, or "Timestep too small"); KLU solves it.
.options klu
