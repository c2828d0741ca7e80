v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {charge_pump: 4 dual-branch cross-coupled stages; Ma (with an HV level shifter on the n2 domain) bypasses stages 1-2 in the 2-stage state; drivers run from the CKAR output vck; state 00 -> 11 when the counter expires (man=1: pins set the state).} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vout}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=clk}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=rst_n}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=man}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=stg_en}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=ckar_en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XC1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=cki}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 0 0 0 {name=XC2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 360 0 0 0 {name=l3 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=ck}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 800 0 0 0 {name=XC3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l5 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 740 40 0 0 {name=l7 sig_type=std_logic lab=man}
C {devices/lab_pin.sym} 860 0 0 0 {name=l8 sig_type=std_logic lab=cnt_clk}
C {counter/counter.sym} 1200 0 0 0 {name=XCNT}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l9 sig_type=std_logic lab=cnt_clk}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l10 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l11 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1600 0 0 0 {name=XM1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1560 -20 0 0 {name=l14 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1560 20 0 0 {name=l15 sig_type=std_logic lab=stg_en}
C {devices/lab_pin.sym} 1560 60 0 0 {name=l16 sig_type=std_logic lab=man}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l17 sig_type=std_logic lab=stg}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2000 0 0 0 {name=XM2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1960 -20 0 0 {name=l18 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1960 20 0 0 {name=l19 sig_type=std_logic lab=ckar_en}
C {devices/lab_pin.sym} 1960 60 0 0 {name=l20 sig_type=std_logic lab=man}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l21 sig_type=std_logic lab=ckar}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=XM3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 300 0 0 {name=l22 sig_type=std_logic lab=stg}
C {devices/lab_pin.sym} 40 300 0 0 {name=l23 sig_type=std_logic lab=stg_n}
C {clock_reducer/clock_reducer.sym} 400 300 0 0 {name=XCKAR}
C {devices/lab_pin.sym} 300 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 320 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 340 0 0 {name=l26 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 300 360 0 0 {name=l27 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 300 380 0 0 {name=l28 sig_type=std_logic lab=ckar}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 300 0 0 {name=XG1 VDD=vck VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 740 280 0 0 {name=l29 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 740 320 0 0 {name=l30 sig_type=std_logic lab=stg}
C {devices/lab_pin.sym} 860 300 0 0 {name=l31 sig_type=std_logic lab=ga}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 300 0 0 {name=XG2 VDD=vck VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l32 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l33 sig_type=std_logic lab=stg}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l34 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MDP_d1a l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l35 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l36 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l38 sig_type=std_logic lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MDN_d1a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l39 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l40 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MDP_d1b l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l44 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 20 600 0 0 {name=l46 sig_type=std_logic lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDN_d1b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l47 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MDP_d2a l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l51 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 780 600 0 0 {name=l52 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 820 570 0 0 {name=l53 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 820 600 0 0 {name=l54 sig_type=std_logic lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MDN_d2a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l55 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l56 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MDP_d2b l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l59 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l60 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l61 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l62 sig_type=std_logic lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MDN_d2b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l63 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l64 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MDP_d3a l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 sig_type=std_logic lab=d3a}
C {devices/lab_pin.sym} -20 900 0 0 {name=l68 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 20 900 0 0 {name=l70 sig_type=std_logic lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MDN_d3a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l71 sig_type=std_logic lab=d3a}
C {devices/lab_pin.sym} 380 900 0 0 {name=l72 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 420 930 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MDP_d3b l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l75 sig_type=std_logic lab=d3b}
C {devices/lab_pin.sym} 780 900 0 0 {name=l76 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 820 870 0 0 {name=l77 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 820 900 0 0 {name=l78 sig_type=std_logic lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MDN_d3b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l79 sig_type=std_logic lab=d3b}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l80 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MDP_d4a l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l83 sig_type=std_logic lab=d4a}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l84 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l85 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l86 sig_type=std_logic lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MDN_d4a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l87 sig_type=std_logic lab=d4a}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l88 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MDP_d4b l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l91 sig_type=std_logic lab=d4b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l92 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l93 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l94 sig_type=std_logic lab=vck}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MDN_d4b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l95 sig_type=std_logic lab=d4b}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l96 sig_type=std_logic lab=cki}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l98 sig_type=std_logic lab=vss}
C {pump_stage/pump_stage.sym} 800 1200 0 0 {name=XS1}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 1220 0 0 {name=l100 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l101 sig_type=std_logic lab=d1a}
C {devices/lab_pin.sym} 700 1260 0 0 {name=l102 sig_type=std_logic lab=d1b}
C {pump_stage/pump_stage.sym} 1200 1200 0 0 {name=XS2}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l103 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1100 1220 0 0 {name=l104 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1100 1240 0 0 {name=l105 sig_type=std_logic lab=d2a}
C {devices/lab_pin.sym} 1100 1260 0 0 {name=l106 sig_type=std_logic lab=d2b}
C {pump_stage/pump_stage.sym} 1600 1200 0 0 {name=XS3}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l107 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1500 1220 0 0 {name=l108 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=l109 sig_type=std_logic lab=d3a}
C {devices/lab_pin.sym} 1500 1260 0 0 {name=l110 sig_type=std_logic lab=d3b}
C {pump_stage/pump_stage.sym} 2000 1200 0 0 {name=XS4}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l111 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1900 1220 0 0 {name=l112 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1900 1240 0 0 {name=l113 sig_type=std_logic lab=d4a}
C {devices/lab_pin.sym} 1900 1260 0 0 {name=l114 sig_type=std_logic lab=d4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MA l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l116 sig_type=std_logic lab=g_ma}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l117 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l118 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l119 sig_type=std_logic lab=lsa}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l120 sig_type=std_logic lab=stg}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l123 sig_type=std_logic lab=g_ma}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l124 sig_type=std_logic lab=stg_n}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MB1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l127 sig_type=std_logic lab=lsa}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l128 sig_type=std_logic lab=g_ma}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l129 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l130 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MB2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l131 sig_type=std_logic lab=g_ma}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l132 sig_type=std_logic lab=lsa}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l133 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l134 sig_type=std_logic lab=n2}
