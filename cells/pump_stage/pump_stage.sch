v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pump_stage: one dual-branch cross-coupled (latched) stage. NMOS bulk = vin (isolated p-well tied to the stage input), PMOS bulk = vout (n-well on the stage output). R1 (ntap1): the isolated well's n-ring contact on vout, its NWell ring nwell_iso.} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=clka}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vout}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vout}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=clka}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C2 model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l20 sig_type=std_logic lab=clkb}
C {sg13g2_pr/ntap1.sym} 0 300 0 0 {name=R1 model=ntap1 spiceprefix=X w=3.0939301697e-05 l=5.8069830328e-07 lvs_format="tcleval(R@name @pinlist @model A=[expr @w * @l ] P=[expr 2 * ( @w + @l ) ])"}
C {devices/lab_pin.sym} 0 270 0 0 {name=l21 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 0 330 0 0 {name=l22 sig_type=std_logic lab=nwell_iso}
