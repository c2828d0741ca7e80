v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {1:N current mirror, dummies at both row ends: gate and source on rail (off), drain on iout (rail = vss for NMOS, vdd for PMOS)} -200 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=iout}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF
l=1u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MREF_D lab=iref}
C {devices/lab_pin.sym} -20 0 2 0 {name=l_MREF_G lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MREF_S lab=rail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MREF_B lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MOUT
l=1u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MOUT_D lab=iout}
C {devices/lab_pin.sym} 180 0 2 0 {name=l_MOUT_G lab=iref}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MOUT_S lab=rail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MOUT_B lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MDUM1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_MDUM1_D lab=iout}
C {devices/lab_pin.sym} 380 0 2 0 {name=l_MDUM1_G lab=rail}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_MDUM1_S lab=rail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_MDUM1_B lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MDUM2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_MDUM2_D lab=iout}
C {devices/lab_pin.sym} 580 0 2 0 {name=l_MDUM2_G lab=rail}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_MDUM2_S lab=rail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_MDUM2_B lab=rail}
