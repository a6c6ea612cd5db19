v {xschem version=3.4.7 file_version=1.2
* bench of tests/test_views_symbol.py, written as text: the OTA's symbol (ota.sym, written by
* dunrake.views.symbol.write_symbol) placed once at the origin, every pin wired by a label named
* as the port it must be; the sources drive the inputs so that xschem's ERC passes
}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 0 0 1 {name=l6 sig_type=std_logic lab=out}
C {vsource.sym} -300 200 0 0 {name=V_vdd value=1.8}
C {lab_pin.sym} -300 170 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 230 0 0 {name=l8 sig_type=std_logic lab=vss}
C {vsource.sym} -200 200 0 0 {name=V_inp value=0.9}
C {lab_pin.sym} -200 170 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {vsource.sym} -100 200 0 0 {name=V_inn value=0.9}
C {lab_pin.sym} -100 170 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 230 0 0 {name=l12 sig_type=std_logic lab=vss}
C {isource.sym} 0 200 0 0 {name=I_bias value=10u}
C {lab_pin.sym} 0 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l14 sig_type=std_logic lab=ibias}
