v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock_reducer (CKAR): 2:1 series-parallel switched-capacitor converter, two flying caps in counter-phase. ckar_en=0: transparency (Mt on, vck=vdd); ckar_en=1: vck=vdd/2.} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=vck}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=ck}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=ckar_en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=ckn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 0 0 0 {name=XN1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l3 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 340 20 0 0 {name=l4 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 460 0 0 0 {name=l5 sig_type=std_logic lab=p1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 0 0 0 {name=XN2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 740 -20 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 740 20 0 0 {name=l7 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 860 0 0 0 {name=l8 sig_type=std_logic lab=p2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 0 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l9 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l10 sig_type=std_logic lab=p1d}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1600 0 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l11 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l12 sig_type=std_logic lab=p2d}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 0 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l13 sig_type=std_logic lab=ckar_en}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l14 sig_type=std_logic lab=en_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 300 0 0 {name=l15 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 40 300 0 0 {name=l16 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 300 0 0 {name=XA_p1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 340 280 0 0 {name=l17 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 340 320 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 460 300 0 0 {name=l19 sig_type=std_logic lab=na_p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 300 0 0 {name=XAI_p1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 760 300 0 0 {name=l20 sig_type=std_logic lab=na_p1}
C {devices/lab_pin.sym} 840 300 0 0 {name=l21 sig_type=std_logic lab=a_p1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 300 0 0 {name=XO_p1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 280 0 0 {name=l22 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l23 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l24 sig_type=std_logic lab=o_p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 300 0 0 {name=XOI_p1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l25 sig_type=std_logic lab=o_p1}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l26 sig_type=std_logic lab=on_p1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 300 0 0 {name=XA_p2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l27 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1940 320 0 0 {name=l28 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l29 sig_type=std_logic lab=na_p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=XAI_p2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 600 0 0 {name=l30 sig_type=std_logic lab=na_p2}
C {devices/lab_pin.sym} 40 600 0 0 {name=l31 sig_type=std_logic lab=a_p2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 600 0 0 {name=XO_p2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 340 580 0 0 {name=l32 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 340 620 0 0 {name=l33 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 460 600 0 0 {name=l34 sig_type=std_logic lab=o_p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 600 0 0 {name=XOI_p2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 760 600 0 0 {name=l35 sig_type=std_logic lab=o_p2}
C {devices/lab_pin.sym} 840 600 0 0 {name=l36 sig_type=std_logic lab=on_p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MS1_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l37 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l38 sig_type=std_logic lab=na_p1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MS4_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l41 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l42 sig_type=std_logic lab=a_p2}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MS2n_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l45 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l46 sig_type=std_logic lab=on_p1}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l47 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MS2p_1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l49 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=o_p1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l51 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 20 900 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MS3n_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l53 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=on_p2}
C {devices/lab_pin.sym} 420 930 0 0 {name=l55 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 420 900 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MS3p_1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l57 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=o_p2}
C {devices/lab_pin.sym} 820 870 0 0 {name=l59 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 820 900 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C1 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l61 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l62 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MS1_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l63 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l64 sig_type=std_logic lab=na_p2}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MS4_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l67 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l68 sig_type=std_logic lab=a_p1}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS2n_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l71 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l72 sig_type=std_logic lab=on_p2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l73 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MS2p_2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l75 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l76 sig_type=std_logic lab=o_p2}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l77 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MS3n_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l79 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l80 sig_type=std_logic lab=on_p1}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l81 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MS3p_2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l83 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l84 sig_type=std_logic lab=o_p1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l85 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l87 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l88 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MT l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l89 sig_type=std_logic lab=vck}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l92 sig_type=std_logic lab=vdd}
