v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=sel}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=clk}
C {sg13g2_pr/dpantenna.sym} 0 0 0 0 {name=Dant_en
model=dpantenna
l=0.48u
w=0.48u
spiceprefix=X
}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/dpantenna.sym} 160 0 0 0 {name=Dant_sel
model=dpantenna
l=0.48u
w=0.48u
spiceprefix=X
}
C {devices/lab_pin.sym} 160 30 0 0 {name=l3 lab=sel}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPselb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 30 0 0 {name=l5 lab=selb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNselb
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=selb}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=sel}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPner0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 30 0 0 {name=l13 lab=en_ring_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPner1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=en_ring_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=selb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNner0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l21 lab=en_ring_b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 980 30 0 0 {name=l23 lab=ner_n0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MNner1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l25 lab=ner_n0}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l26 lab=selb}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPer
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l29 lab=en_ring}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l30 lab=en_ring_b}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNer
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l33 lab=en_ring}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l34 lab=en_ring_b}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPnex0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l37 lab=en_relax_b}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MPnex1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l41 lab=en_relax_b}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l42 lab=sel}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNnex0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l45 lab=en_relax_b}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l47 lab=nex_n0}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MNnex1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l49 lab=nex_n0}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l50 lab=sel}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPex
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l53 lab=en_relax}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l54 lab=en_relax_b}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNex
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l57 lab=en_relax}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l58 lab=en_relax_b}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l60 lab=vss}
C {ring_oscillator/ring_oscillator.sym} 0 200 0 0 {name=xring}
C {devices/lab_pin.sym} -80 200 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -80 220 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} -80 240 0 0 {name=l63 lab=en_ring}
C {devices/lab_pin.sym} 80 260 0 0 {name=l64 lab=ck_ring}
C {relaxation_oscillator/relaxation_oscillator.sym} 160 200 0 0 {name=xrelax}
C {devices/lab_pin.sym} 80 200 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 80 220 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 80 240 0 0 {name=l67 lab=en_relax}
C {devices/lab_pin.sym} 240 260 0 0 {name=l68 lab=ck_relax}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=MPm10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 230 0 0 {name=l69 lab=m_ring}
C {devices/lab_pin.sym} 300 200 0 0 {name=l70 lab=ck_ring}
C {devices/lab_pin.sym} 340 170 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 340 200 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPm11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 230 0 0 {name=l73 lab=m_ring}
C {devices/lab_pin.sym} 460 200 0 0 {name=l74 lab=selb}
C {devices/lab_pin.sym} 500 170 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MNm10
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 170 0 0 {name=l77 lab=m_ring}
C {devices/lab_pin.sym} 620 200 0 0 {name=l78 lab=ck_ring}
C {devices/lab_pin.sym} 660 230 0 0 {name=l79 lab=m1_n0}
C {devices/lab_pin.sym} 660 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNm11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 0 {name=l81 lab=m1_n0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l82 lab=selb}
C {devices/lab_pin.sym} 820 230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MPm20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 230 0 0 {name=l85 lab=m_relax}
C {devices/lab_pin.sym} 940 200 0 0 {name=l86 lab=ck_relax}
C {devices/lab_pin.sym} 980 170 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MPm21
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l89 lab=m_relax}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l90 lab=sel}
C {devices/lab_pin.sym} 1140 170 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MNm20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l93 lab=m_relax}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l94 lab=ck_relax}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l95 lab=m2_n0}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MNm21
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l97 lab=m2_n0}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l98 lab=sel}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPm30
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l101 lab=clk_i}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l102 lab=m_ring}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=MPm31
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l105 lab=clk_i}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l106 lab=m_relax}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=MNm30
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l109 lab=clk_i}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l110 lab=m_ring}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l111 lab=m3_n0}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MNm31
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l113 lab=m3_n0}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l114 lab=m_relax}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=MPd1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 230 0 0 {name=l117 lab=clk_b}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l118 lab=clk_i}
C {devices/lab_pin.sym} 2260 170 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNd1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l121 lab=clk_b}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l122 lab=clk_i}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPd2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l125 lab=clk}
C {devices/lab_pin.sym} -20 400 0 0 {name=l126 lab=clk_b}
C {devices/lab_pin.sym} 20 370 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 400 0 0 {name=MNd2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 370 0 0 {name=l129 lab=clk}
C {devices/lab_pin.sym} 140 400 0 0 {name=l130 lab=clk_b}
C {devices/lab_pin.sym} 180 430 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 180 400 0 0 {name=l132 lab=vss}
