v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {coxpump_top: the deliverable. clock_source (ring or relaxation oscillator, sel) drives the charge pump core.} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vout}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=rst_n}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=man}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=stg_en}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=ckar_en}
C {clock_source/clock_source.sym} 0 0 0 0 {name=XCLK}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 80 80 0 0 {name=l5 sig_type=std_logic lab=clk}
C {charge_pump/charge_pump.sym} 400 0 0 0 {name=XCP}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 20 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 300 60 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 300 80 0 0 {name=l10 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 300 100 0 0 {name=l11 sig_type=std_logic lab=man}
C {devices/lab_pin.sym} 300 120 0 0 {name=l12 sig_type=std_logic lab=stg_en}
C {devices/lab_pin.sym} 300 140 0 0 {name=l13 sig_type=std_logic lab=ckar_en}
