v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -60 0 -20 0 {lab=in}
N -60 100 -20 100 {lab=in}
N -60 0 -60 100 {lab=in}
N -100 50 -60 50 {lab=in}
N 20 30 20 70 {lab=out}
N 20 50 100 50 {lab=out}
N 20 -30 20 -60 {lab=vdd}
N 20 0 60 0 {lab=vdd}
N 60 -60 60 0 {lab=vdd}
N 20 -60 60 -60 {lab=vdd}
N 20 130 20 160 {lab=vss}
N 20 100 60 100 {lab=vss}
N 60 100 60 160 {lab=vss}
N 20 160 60 160 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -100 50 0 0 {name=p1 lab=in}
C {devices/opin.sym} 100 50 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 20 -60 2 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 20 160 2 0 {name=p4 lab=vss}
