* {{ title }}: {{ header }}
* The pump from a supply ramp (0 to vdd in {{ ramp_us }} us) through start-up to steady state: {{ cycles }} clock
* periods of {{ period_us }} us. The load C_L = {{ c_load_pf }} pF is discharged in the clock's low half and
* connected to vexe in its high half (the project's switch model), as the readout switches its
* sensing capacitors in step with the conversions. V_EXE is C_L's voltage at the end of the last
* charging half; vexe_change_pct is how much the last period moved it (steady state: under 0.1 %).
* mos_stress_v: the greatest voltage between any two terminals of any pump MOS over the whole run.
* junction_forward_v: the greatest forward bias of any source or drain junction to its well, and of
* each p-well (on its NMOS' body net) to the deep n-well (on well), over the last {{ window }} periods;
* junction_forward_startup_v the same over the whole run. The well junctions the schematic lacks
* are read as node differences, not diodes. supply_current_ua: the supply's average over the last
* {{ window }} periods, the clock drivers included.

* ---- PARAMETERS
.param c_l = {{ c_load_pf }}p
.param period = {{ period_us }}u

* ---- SIMULATOR
.options reltol=1e-4 method=gear

{{ switch_model }}

* ---- SOURCES: the supply ramps up; the clock starts half a period later
Vdd vdd 0 PWL(0 0 {{ ramp_us }}u {vdd})
Vss vss 0 0
Vclk clk 0 PULSE(0 {vdd} {period/2} 10n 10n {period/2 - 10n} {period})

* ---- SWITCHED LOAD: charged from vexe in the clock's high half, discharged in its low half
Vcharge charge 0 PULSE(0 1 {period/2 + 1u} 10n 10n {period/2 - 2u} {period})
Vreset reset 0 PULSE(1 0 {period/2} 10n 10n {period/2} {period})
Sload vexe load charge 0 bench_switch
Sreset load 0 reset 0 bench_switch
Cload load 0 {c_l}

* ---- DEVICE UNDER TEST
Xdut vdd vss clk vexe pump

* ---- MEASUREMENTS
{{ control }}
.end
