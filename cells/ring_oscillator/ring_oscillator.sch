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
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MPs1
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l73 lab=ps1}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l74 lab=pb}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 200 0 0 {name=MPi1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l77 lab=x1}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l78 lab=x5}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l79 lab=ps1}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNs1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l81 lab=ns1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l82 lab=nb}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MNi1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l85 lab=x1}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l86 lab=x5}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l87 lab=ne1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MNe1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l89 lab=ne1}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l91 lab=ns1}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MPe1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l93 lab=x1}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2240 200 0 0 {name=Cx1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l97 lab=x1}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPs2
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l99 lab=ps2}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l100 lab=pb}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPi2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l103 lab=x2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l104 lab=x1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l105 lab=ps2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 0 {name=MNs2
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 370 0 0 {name=l107 lab=ns2}
C {devices/lab_pin.sym} 140 400 0 0 {name=l108 lab=nb}
C {devices/lab_pin.sym} 180 430 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=MNi2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 370 0 0 {name=l111 lab=x2}
C {devices/lab_pin.sym} 300 400 0 0 {name=l112 lab=x1}
C {devices/lab_pin.sym} 340 430 0 0 {name=l113 lab=ns2}
C {devices/lab_pin.sym} 340 400 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 400 0 0 {name=Cx2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l115 lab=x2}
C {devices/lab_pin.sym} 480 430 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MPs3
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 430 0 0 {name=l117 lab=ps3}
C {devices/lab_pin.sym} 620 400 0 0 {name=l118 lab=pb}
C {devices/lab_pin.sym} 660 370 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 660 400 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPi3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 0 {name=l121 lab=x3}
C {devices/lab_pin.sym} 780 400 0 0 {name=l122 lab=x2}
C {devices/lab_pin.sym} 820 370 0 0 {name=l123 lab=ps3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNs3
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 370 0 0 {name=l125 lab=ns3}
C {devices/lab_pin.sym} 940 400 0 0 {name=l126 lab=nb}
C {devices/lab_pin.sym} 980 430 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=MNi3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 370 0 0 {name=l129 lab=x3}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l130 lab=x2}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l131 lab=ns3}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 400 0 0 {name=Cx3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l133 lab=x3}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPs4
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l135 lab=ps4}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l136 lab=pb}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPi4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l139 lab=x4}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l140 lab=x3}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l141 lab=ps4}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MNs4
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l143 lab=ns4}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l144 lab=nb}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=MNi4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 370 0 0 {name=l147 lab=x4}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l148 lab=x3}
C {devices/lab_pin.sym} 1940 430 0 0 {name=l149 lab=ns4}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 400 0 0 {name=Cx4
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2080 370 0 0 {name=l151 lab=x4}
C {devices/lab_pin.sym} 2080 430 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 400 0 0 {name=MPs5
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 430 0 0 {name=l153 lab=ps5}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l154 lab=pb}
C {devices/lab_pin.sym} 2260 370 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2260 400 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPi5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l157 lab=x5}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l158 lab=x4}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l159 lab=ps5}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNs5
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l161 lab=ns5}
C {devices/lab_pin.sym} -20 600 0 0 {name=l162 lab=nb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 600 0 0 {name=MNi5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 570 0 0 {name=l165 lab=x5}
C {devices/lab_pin.sym} 140 600 0 0 {name=l166 lab=x4}
C {devices/lab_pin.sym} 180 630 0 0 {name=l167 lab=ns5}
C {devices/lab_pin.sym} 180 600 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 600 0 0 {name=Cx5
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l169 lab=x5}
C {devices/lab_pin.sym} 320 630 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MPsb1
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 630 0 0 {name=l171 lab=psb1}
C {devices/lab_pin.sym} 460 600 0 0 {name=l172 lab=pb}
C {devices/lab_pin.sym} 500 570 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 500 600 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=MPib1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 630 0 0 {name=l175 lab=xb1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l176 lab=x3}
C {devices/lab_pin.sym} 660 570 0 0 {name=l177 lab=psb1}
C {devices/lab_pin.sym} 660 600 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNsb1
l=4u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 0 0 {name=l179 lab=nsb1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l180 lab=nb}
C {devices/lab_pin.sym} 820 630 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNib1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 570 0 0 {name=l183 lab=xb1}
C {devices/lab_pin.sym} 940 600 0 0 {name=l184 lab=x3}
C {devices/lab_pin.sym} 980 630 0 0 {name=l185 lab=nsb1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 600 0 0 {name=MPsb2
l=4u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l187 lab=psb2}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l188 lab=pb}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MPib2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l191 lab=xb2}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l192 lab=xb1}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l193 lab=psb2}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MNsb2
l=4u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l195 lab=nsb2}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l196 lab=nb}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNib2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l199 lab=xb2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l200 lab=xb1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l201 lab=nsb2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 600 0 0 {name=MPf
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l203 lab=xb2}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l204 lab=en}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=MPo1
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 630 0 0 {name=l207 lab=out}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l208 lab=xb2}
C {devices/lab_pin.sym} 1940 570 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MNo1
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l211 lab=out}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l212 lab=xb2}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l214 lab=vss}
