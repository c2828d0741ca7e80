v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPenb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MNenb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 140 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 180 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/dpantenna.sym} 320 0 0 0 {name=Dant_en
model=dpantenna
l=0.48u
w=0.48u
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPr1
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=pb}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPr2
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 30 0 0 {name=l15 lab=nr}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=pb}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNr2
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l20 lab=nr}
C {devices/lab_pin.sym} 820 30 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNr1
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l23 lab=nr}
C {devices/lab_pin.sym} 940 0 0 0 {name=l24 lab=nb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R1
w=0.5e-6
l=1100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=565357
}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l28 lab=r1}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R2
w=0.5e-6
l=1100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=565357
}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l29 lab=r1}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l30 lab=r2}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R3
w=0.5e-6
l=1100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=565357
}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l31 lab=r2}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l32 lab=r3}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R4
w=0.5e-6
l=1100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=565357
}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l33 lab=r3}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l34 lab=r4}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=R5
w=0.5e-6
l=1100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=565357
}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l35 lab=r4}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l36 lab=r5}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R6
w=0.5e-6
l=1100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=565357
}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l37 lab=r5}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l38 lab=r6}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R7
w=0.5e-6
l=1100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=565357
}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l39 lab=r6}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l40 lab=r7}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R8
w=0.5e-6
l=1100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=565357
}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l41 lab=r7}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNoff
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l43 lab=nb}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l44 lab=enb}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPoff
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l47 lab=pb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MNst
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 170 0 0 {name=l51 lab=pb}
C {devices/lab_pin.sym} 140 200 0 0 {name=l52 lab=en}
C {devices/lab_pin.sym} 180 230 0 0 {name=l53 lab=st}
C {devices/lab_pin.sym} 180 200 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNstr
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 170 0 0 {name=l55 lab=st}
C {devices/lab_pin.sym} 300 200 0 0 {name=l56 lab=enb}
C {devices/lab_pin.sym} 340 230 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 340 200 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=Cst
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l59 lab=st}
C {devices/lab_pin.sym} 480 230 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=MPpre
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 230 0 0 {name=l61 lab=st2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 660 170 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 660 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNst2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 lab=st2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 lab=nr}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 200 0 0 {name=Cst2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l69 lab=st2}
C {devices/lab_pin.sym} 960 230 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=Cnr
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l71 lab=nr}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MPdq1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l73 lab=q_n}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MNdq1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l77 lab=q_n}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPdq2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l81 lab=q_d}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l82 lab=q_n}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MNdq2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l85 lab=q_d}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l86 lab=q_n}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=MPdqb1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l89 lab=qb_n}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MNdqb1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l93 lab=qb_n}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=MPdqb2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 230 0 0 {name=l97 lab=qb_d}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l98 lab=qb_n}
C {devices/lab_pin.sym} 2260 170 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNdqb2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l101 lab=qb_d}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l102 lab=qb_n}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPc1
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l105 lab=pc1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l106 lab=pb}
C {devices/lab_pin.sym} 20 370 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 400 0 0 {name=MPsw1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 430 0 0 {name=l109 lab=v1}
C {devices/lab_pin.sym} 140 400 0 0 {name=l110 lab=qb_d}
C {devices/lab_pin.sym} 180 370 0 0 {name=l111 lab=pc1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MNd1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 370 0 0 {name=l113 lab=v1}
C {devices/lab_pin.sym} 300 400 0 0 {name=l114 lab=qb_d}
C {devices/lab_pin.sym} 340 430 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 340 400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MNx1
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 370 0 0 {name=l117 lab=v1}
C {devices/lab_pin.sym} 460 400 0 0 {name=l118 lab=enb}
C {devices/lab_pin.sym} 500 430 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 500 400 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=C1
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 0 {name=l121 lab=v1}
C {devices/lab_pin.sym} 640 430 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPsc1a
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 0 {name=l123 lab=psc1a}
C {devices/lab_pin.sym} 780 400 0 0 {name=l124 lab=pb}
C {devices/lab_pin.sym} 820 370 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPic1a
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 430 0 0 {name=l127 lab=c1x}
C {devices/lab_pin.sym} 940 400 0 0 {name=l128 lab=v1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l129 lab=psc1a}
C {devices/lab_pin.sym} 980 400 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=MNsc1a
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 0 {name=l131 lab=nsc1a}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l132 lab=nb}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MNic1a
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l135 lab=c1x}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l136 lab=v1}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l137 lab=nsc1a}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPsc1b
l=4u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l139 lab=psc1b}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l140 lab=pb}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPic1b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l143 lab=c1y}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l144 lab=c1x}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l145 lab=psc1b}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MNsc1b
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l147 lab=nsc1b}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l148 lab=nb}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=MNic1b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l151 lab=c1y}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l152 lab=c1x}
C {devices/lab_pin.sym} 1940 430 0 0 {name=l153 lab=nsc1b}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 400 0 0 {name=MPsc1c
l=4u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l155 lab=psc1c}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l156 lab=pb}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 400 0 0 {name=MPic1c
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 430 0 0 {name=l159 lab=c1n}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l160 lab=c1y}
C {devices/lab_pin.sym} 2260 370 0 0 {name=l161 lab=psc1c}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNsc1c
l=4u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l163 lab=nsc1c}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l164 lab=nb}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNic1c
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l167 lab=c1n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l168 lab=c1y}
C {devices/lab_pin.sym} 20 630 0 0 {name=l169 lab=nsc1c}
C {devices/lab_pin.sym} 20 600 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 600 0 0 {name=MPf1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 630 0 0 {name=l171 lab=c1n}
C {devices/lab_pin.sym} 140 600 0 0 {name=l172 lab=en}
C {devices/lab_pin.sym} 180 570 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MPfx1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 630 0 0 {name=l175 lab=c1x}
C {devices/lab_pin.sym} 300 600 0 0 {name=l176 lab=en}
C {devices/lab_pin.sym} 340 570 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 340 600 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MNfy1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 570 0 0 {name=l179 lab=c1y}
C {devices/lab_pin.sym} 460 600 0 0 {name=l180 lab=enb}
C {devices/lab_pin.sym} 500 630 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 500 600 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MPc2
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 630 0 0 {name=l183 lab=pc2}
C {devices/lab_pin.sym} 620 600 0 0 {name=l184 lab=pb}
C {devices/lab_pin.sym} 660 570 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 660 600 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPsw2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 630 0 0 {name=l187 lab=v2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l188 lab=q_d}
C {devices/lab_pin.sym} 820 570 0 0 {name=l189 lab=pc2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNd2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 570 0 0 {name=l191 lab=v2}
C {devices/lab_pin.sym} 940 600 0 0 {name=l192 lab=q_d}
C {devices/lab_pin.sym} 980 630 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=MNx2
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l195 lab=v2}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l196 lab=enb}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 600 0 0 {name=C2
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l199 lab=v2}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPsc2a
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l201 lab=psc2a}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l202 lab=pb}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPic2a
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l205 lab=c2x}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l206 lab=v2}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l207 lab=psc2a}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MNsc2a
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l209 lab=nsc2a}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l210 lab=nb}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=MNic2a
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 570 0 0 {name=l213 lab=c2x}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l214 lab=v2}
C {devices/lab_pin.sym} 1940 630 0 0 {name=l215 lab=nsc2a}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 600 0 0 {name=MPsc2b
l=4u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l217 lab=psc2b}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l218 lab=pb}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 600 0 0 {name=MPic2b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 630 0 0 {name=l221 lab=c2y}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l222 lab=c2x}
C {devices/lab_pin.sym} 2260 570 0 0 {name=l223 lab=psc2b}
C {devices/lab_pin.sym} 2260 600 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNsc2b
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l225 lab=nsc2b}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l226 lab=nb}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNic2b
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 0 {name=l229 lab=c2y}
C {devices/lab_pin.sym} -20 800 0 0 {name=l230 lab=c2x}
C {devices/lab_pin.sym} 20 830 0 0 {name=l231 lab=nsc2b}
C {devices/lab_pin.sym} 20 800 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=MPsc2c
l=4u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 830 0 0 {name=l233 lab=psc2c}
C {devices/lab_pin.sym} 140 800 0 0 {name=l234 lab=pb}
C {devices/lab_pin.sym} 180 770 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=MPic2c
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 830 0 0 {name=l237 lab=c2n}
C {devices/lab_pin.sym} 300 800 0 0 {name=l238 lab=c2y}
C {devices/lab_pin.sym} 340 770 0 0 {name=l239 lab=psc2c}
C {devices/lab_pin.sym} 340 800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MNsc2c
l=4u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 770 0 0 {name=l241 lab=nsc2c}
C {devices/lab_pin.sym} 460 800 0 0 {name=l242 lab=nb}
C {devices/lab_pin.sym} 500 830 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 500 800 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MNic2c
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 770 0 0 {name=l245 lab=c2n}
C {devices/lab_pin.sym} 620 800 0 0 {name=l246 lab=c2y}
C {devices/lab_pin.sym} 660 830 0 0 {name=l247 lab=nsc2c}
C {devices/lab_pin.sym} 660 800 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPf2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 830 0 0 {name=l249 lab=c2n}
C {devices/lab_pin.sym} 780 800 0 0 {name=l250 lab=en}
C {devices/lab_pin.sym} 820 770 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPfx2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 830 0 0 {name=l253 lab=c2x}
C {devices/lab_pin.sym} 940 800 0 0 {name=l254 lab=en}
C {devices/lab_pin.sym} 980 770 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=MNfy2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l257 lab=c2y}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l258 lab=enb}
C {devices/lab_pin.sym} 1140 830 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 800 0 0 {name=MPlq0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l261 lab=q}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l262 lab=c2n}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPlq1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l265 lab=q}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l266 lab=qb}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPlq2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l269 lab=q}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l270 lab=en}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 800 0 0 {name=MNlq0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l273 lab=q}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l274 lab=c2n}
C {devices/lab_pin.sym} 1780 830 0 0 {name=l275 lab=lq_n0}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 800 0 0 {name=MNlq1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 770 0 0 {name=l277 lab=lq_n0}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l278 lab=qb}
C {devices/lab_pin.sym} 1940 830 0 0 {name=l279 lab=lq_n1}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=MNlq2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l281 lab=lq_n1}
C {devices/lab_pin.sym} 2060 800 0 0 {name=l282 lab=en}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 800 0 0 {name=MPlqb0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 830 0 0 {name=l285 lab=qb}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l286 lab=c1n}
C {devices/lab_pin.sym} 2260 770 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 2260 800 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPlqb1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l289 lab=qb}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l290 lab=q}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNlqb0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l293 lab=qb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l294 lab=c1n}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l295 lab=lqb_n0}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=MNlqb1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 970 0 0 {name=l297 lab=lqb_n0}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l298 lab=q}
C {devices/lab_pin.sym} 180 1030 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=MPo1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l301 lab=ob}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l302 lab=q}
C {devices/lab_pin.sym} 340 970 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MNo1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 970 0 0 {name=l305 lab=ob}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l306 lab=q}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=MPo2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l309 lab=out}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l310 lab=ob}
C {devices/lab_pin.sym} 660 970 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNo2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 970 0 0 {name=l313 lab=out}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l314 lab=ob}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l316 lab=vss}
