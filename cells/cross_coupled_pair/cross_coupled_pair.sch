v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cross-coupled switch pair: NMOS in isolbox (isow = isolated p-well, nring = its n-ring contact), PMOS body = out} -200 -300 0 0 0.3 0.3 {}
T {R1 (ntap1) is the n-ring tie: nring (n+ contact ring) to nwell_iso (the NWell ring); the layout's text "well" on the ring makes the kit deck extract it.} -200 -260 0 0 0.2 0.2 {}
T {w, l of R1: the rectangle with the tie's area and perimeter (schematic_params); lvs_format is the kit's with expr, not ev (4 digits): A, P are compared exactly.} -200 -235 0 0 0.2 0.2 {}
T {D1 (isolbox) is for simulation only (lvs_ignore): the kit LVS deck joins an isolbox's nBuLay terminal to nothing and its Recog.diode removes the ring tie,} -200 -210 0 0 0.2 0.2 {}
T {so the layout drops the isolbox recognition layer and LVS sees the isolated well as the NMOS bulk net isow and the ring through R1.} -200 -185 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=c1}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=c2}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=isow}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=nring}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MN1_D lab=c1}
C {devices/lab_pin.sym} -20 0 2 0 {name=l_MN1_G lab=c2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MN1_S lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MN1_B lab=isow}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MN2_D lab=c2}
C {devices/lab_pin.sym} 180 0 2 0 {name=l_MN2_G lab=c1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MN2_S lab=in}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MN2_B lab=isow}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l_MP1_D lab=c1}
C {devices/lab_pin.sym} -20 -200 2 0 {name=l_MP1_G lab=c2}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l_MP1_S lab=out}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l_MP1_B lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l_MP2_D lab=c2}
C {devices/lab_pin.sym} 180 -200 2 0 {name=l_MP2_G lab=c1}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l_MP2_S lab=out}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l_MP2_B lab=out}
C {sg13g2_pr/isolbox.sym} 400 0 0 0 {name=D1
model=isolbox
lvs_ignore=open
l=7.54u
w=7.28u
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l_D1_isosub lab=isow}
C {devices/lab_pin.sym} 400 0 0 1 {name=l_D1_nwell lab=nwell_iso}
C {sg13g2_pr/ntap1.sym} 600 0 0 0 {name=R1
model=ntap1
spiceprefix=X
w=2.4856622265e-05
l=5.8337773514e-07
lvs_format="tcleval(R@name @pinlist @model A=[expr @w * @l ] P=[expr 2 * ( @w + @l ) ])"
}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l_R1_tie lab=nring}
C {devices/lab_pin.sym} 600 30 0 1 {name=l_R1_well lab=nwell_iso}
C {devices/lab_pin.sym} 400 60 0 1 {name=l_D1_sub lab=vss}
