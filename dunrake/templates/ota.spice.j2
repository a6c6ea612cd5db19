* {{ header }}
* Folded-cascode OTA of the OSA-CLS DCV ("Voltage Control Ratiometric Readout Technique ...", III-C):
* NMOS input pair, PMOS folding sources and cascodes, NMOS wide-swing cascoded mirror.
* Ports, in order: vdd vss inp inn out ibias (ibias takes the {{ i_ref_ua }} uA reference current).
* Sizes in um; W is one finger, m the number of fingers, and mult = m, so that the kit's mismatch
* (sigma of VT over sqrt(W L mult)) is that of all the fingers, not of one.
.subckt ota vdd vss inp inn out ibias
{% for section, devices in sections %}
* ---- {{ section|upper }}
{% for d in devices %}
X{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} {{ d.b }} {{ d.model }} W={{ "%g"|format(d.w) }} L={{ "%g"|format(d.l) }} m={{ d.m }} mult={{ d.m }}
{% endfor %}
{% endfor %}
.ends ota
