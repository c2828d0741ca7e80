v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cap_cmim unit array: m = rows x cols units, top plate TopMetal1, common bottom plate Metal5} -200 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=bot}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=7e-6
l=7e-6
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l_C1_c0 lab=top}
C {devices/lab_pin.sym} 0 30 0 1 {name=l_C1_c1 lab=bot}
