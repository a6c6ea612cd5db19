* {{ header }}
* Open-loop cross-coupled excitation charge pump ("Voltage Control Ratiometric Readout Technique
* with Improved Dynamic Range and Power-efficiency for Open-loop MEMS Capacitive Accelerometer",
* Section III-A): two stages of 5 V devices, each adding vdd (3 vdd unloaded), pumped by MIM
* capacitors from 1.8 V clock drivers.
* Ports, in order: vdd vss clk vexe. Inner nets a1 b1 (stage 1 boost nodes), mid (stage 1 output,
* stage 2 input and its NMOS p-well), a2 b2 (stage 2 boost nodes), well1 (stage 1's PMOS n-well,
* held at the higher of a1 and b1), well (stage 2's PMOS n-well and the deep n-well, held at the
* higher of a2 and b2), pha phb (driven phases). The load is charged in pha's high half: the one
* output switch passes a2 to vexe then, gated by b1, which sits at vdd in that half.
* Sizes in um; W is one finger, m the number of fingers, mult = m. Each stage's NMOS body is its
* own p-well: stage 1's on vss, stage 2's on pwell2 (the lower of a2 and b2); the deep n-well
* around them, on well, is not a device here.
.subckt pump vdd vss clk vexe
{% for section, devices in sections %}
* ---- {{ section|upper }}
{% for d in devices %}
{% if d.role == "c_cp" %}
X{{ d.name }} {{ d.d }} {{ d.s }} {{ d.model }} W={{ "%g"|format(d.w) }} L={{ "%g"|format(d.l) }} m={{ d.m }} mult={{ d.m }}
{% else %}
X{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} {{ d.b }} {{ d.model }} W={{ "%g"|format(d.w) }} L={{ "%g"|format(d.l) }} m={{ d.m }} mult={{ d.m }}
{% endif %}
{% endfor %}
{% endfor %}
.ends pump
