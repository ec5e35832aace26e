v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lock sampler} 0 -160 0 0 0.3 0.3 {}
T {R1 and R2 into gate capacitance (nfin=80, L=40n), which cscale does not move} 0 -260 0 0 0.2 0.2 {}
T {so the delay follows R alone: 221 to 269 ps over corners, 204 to 294 ps with R crossed} 0 -240 0 0 0.2 0.2 {}
T {TSPC flip-flops hold the inverted sample} 0 560 0 0 0.2 0.2 {}
T {evaluate stage nfin=4 falls before the output stage can pull down, which avoids a dip on phase_ok} 0 580 0 0 0.2 0.2 {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=fb}
C {ipin.sym} -300 20 0 0 {name=p3 lab=up}
C {ipin.sym} -300 60 0 0 {name=p4 lab=dn}
C {opin.sym} 1500 0 0 0 {name=p5 lab=phase_ok}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
C {asap7/res.sym} 0 -100 0 0 {name=R1 value="\{82k*rscale\}"}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=ref_rc}
C {asap7/nfet.sym} 100 -20 0 0 {name=N1 model=nmos_lvt L=40n nfin=80}
C {lab_pin.sym} 120 -50 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 80 -20 0 0 {name=l4 lab=ref_rc}
C {lab_pin.sym} 120 10 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 120 -20 0 0 {name=l6 lab=vss}
C {asap7/pfet.sym} 200 -160 0 0 {name=N2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -190 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 180 -160 0 0 {name=l8 lab=ref_rc}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=ref_late_b}
C {lab_pin.sym} 220 -160 0 0 {name=l10 lab=vdd}
C {asap7/nfet.sym} 200 -60 0 0 {name=N3 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=ref_late_b}
C {lab_pin.sym} 180 -60 0 0 {name=l12 lab=ref_rc}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 220 -60 0 0 {name=l14 lab=vss}
C {asap7/pfet.sym} 500 -160 0 0 {name=N4 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 520 -190 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 480 -160 0 0 {name=l16 lab=ref_late_b}
C {lab_pin.sym} 520 -130 0 0 {name=l17 lab=ref_late}
C {lab_pin.sym} 520 -160 0 0 {name=l18 lab=vdd}
C {asap7/nfet.sym} 500 -60 0 0 {name=N5 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 520 -90 0 0 {name=l19 lab=ref_late}
C {lab_pin.sym} 480 -60 0 0 {name=l20 lab=ref_late_b}
C {lab_pin.sym} 520 -30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=l22 lab=vss}
C {asap7/res.sym} 0 300 0 0 {name=R2 value="\{82k*rscale\}"}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=fb}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=fb_rc}
C {asap7/nfet.sym} 100 380 0 0 {name=N6 model=nmos_lvt L=40n nfin=80}
C {lab_pin.sym} 120 350 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 80 380 0 0 {name=l26 lab=fb_rc}
C {lab_pin.sym} 120 410 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 380 0 0 {name=l28 lab=vss}
C {asap7/pfet.sym} 200 240 0 0 {name=N7 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 210 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l30 lab=fb_rc}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=fb_late_b}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=vdd}
C {asap7/nfet.sym} 200 340 0 0 {name=N8 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 310 0 0 {name=l33 lab=fb_late_b}
C {lab_pin.sym} 180 340 0 0 {name=l34 lab=fb_rc}
C {lab_pin.sym} 220 370 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 340 0 0 {name=l36 lab=vss}
C {asap7/pfet.sym} 500 240 0 0 {name=N9 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 520 210 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 480 240 0 0 {name=l38 lab=fb_late_b}
C {lab_pin.sym} 520 270 0 0 {name=l39 lab=fb_late}
C {lab_pin.sym} 520 240 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 500 340 0 0 {name=N10 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 520 310 0 0 {name=l41 lab=fb_late}
C {lab_pin.sym} 480 340 0 0 {name=l42 lab=fb_late_b}
C {lab_pin.sym} 520 370 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 520 340 0 0 {name=l44 lab=vss}
C {asap7/pfet.sym} 0 640 0 0 {name=N11 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 610 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l46 lab=up}
C {lab_pin.sym} 20 670 0 0 {name=l47 lab=up_stack}
C {lab_pin.sym} 20 640 0 0 {name=l48 lab=vdd}
C {asap7/pfet.sym} 0 720 0 0 {name=N12 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=up_stack}
C {lab_pin.sym} -20 720 0 0 {name=l50 lab=ref_late}
C {lab_pin.sym} 20 750 0 0 {name=l51 lab=up_hold}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 0 800 0 0 {name=N13 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l53 lab=up_hold}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=up}
C {lab_pin.sym} 20 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 200 640 0 0 {name=N14 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 610 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 180 640 0 0 {name=l58 lab=ref_late}
C {lab_pin.sym} 220 670 0 0 {name=l59 lab=up_eval}
C {lab_pin.sym} 220 640 0 0 {name=l60 lab=vdd}
C {asap7/nfet.sym} 200 740 0 0 {name=N15 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 220 710 0 0 {name=l61 lab=up_eval}
C {lab_pin.sym} 180 740 0 0 {name=l62 lab=up_hold}
C {lab_pin.sym} 220 770 0 0 {name=l63 lab=up_mid}
C {lab_pin.sym} 220 740 0 0 {name=l64 lab=vss}
C {asap7/nfet.sym} 200 820 0 0 {name=N16 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 220 790 0 0 {name=l65 lab=up_mid}
C {lab_pin.sym} 180 820 0 0 {name=l66 lab=ref_late}
C {lab_pin.sym} 220 850 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 820 0 0 {name=l68 lab=vss}
C {asap7/pfet.sym} 400 640 0 0 {name=N17 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 420 610 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 380 640 0 0 {name=l70 lab=up_eval}
C {lab_pin.sym} 420 670 0 0 {name=l71 lab=up_seen_b}
C {lab_pin.sym} 420 640 0 0 {name=l72 lab=vdd}
C {asap7/nfet.sym} 400 740 0 0 {name=N18 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 420 710 0 0 {name=l73 lab=up_seen_b}
C {lab_pin.sym} 380 740 0 0 {name=l74 lab=ref_late}
C {lab_pin.sym} 420 770 0 0 {name=l75 lab=up_foot}
C {lab_pin.sym} 420 740 0 0 {name=l76 lab=vss}
C {asap7/nfet.sym} 400 820 0 0 {name=N19 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 420 790 0 0 {name=l77 lab=up_foot}
C {lab_pin.sym} 380 820 0 0 {name=l78 lab=up_eval}
C {lab_pin.sym} 420 850 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 820 0 0 {name=l80 lab=vss}
C {asap7/pfet.sym} 0 1040 0 0 {name=N20 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 1010 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 20 1070 0 0 {name=l83 lab=dn_stack}
C {lab_pin.sym} 20 1040 0 0 {name=l84 lab=vdd}
C {asap7/pfet.sym} 0 1120 0 0 {name=N21 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 1090 0 0 {name=l85 lab=dn_stack}
C {lab_pin.sym} -20 1120 0 0 {name=l86 lab=fb_late}
C {lab_pin.sym} 20 1150 0 0 {name=l87 lab=dn_hold}
C {lab_pin.sym} 20 1120 0 0 {name=l88 lab=vdd}
C {asap7/nfet.sym} 0 1200 0 0 {name=N22 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=dn_hold}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 20 1230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=vss}
C {asap7/pfet.sym} 200 1040 0 0 {name=N23 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 1010 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 180 1040 0 0 {name=l94 lab=fb_late}
C {lab_pin.sym} 220 1070 0 0 {name=l95 lab=dn_eval}
C {lab_pin.sym} 220 1040 0 0 {name=l96 lab=vdd}
C {asap7/nfet.sym} 200 1140 0 0 {name=N24 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 220 1110 0 0 {name=l97 lab=dn_eval}
C {lab_pin.sym} 180 1140 0 0 {name=l98 lab=dn_hold}
C {lab_pin.sym} 220 1170 0 0 {name=l99 lab=dn_mid}
C {lab_pin.sym} 220 1140 0 0 {name=l100 lab=vss}
C {asap7/nfet.sym} 200 1220 0 0 {name=N25 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 220 1190 0 0 {name=l101 lab=dn_mid}
C {lab_pin.sym} 180 1220 0 0 {name=l102 lab=fb_late}
C {lab_pin.sym} 220 1250 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 1220 0 0 {name=l104 lab=vss}
C {asap7/pfet.sym} 400 1040 0 0 {name=N26 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 420 1010 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 380 1040 0 0 {name=l106 lab=dn_eval}
C {lab_pin.sym} 420 1070 0 0 {name=l107 lab=dn_seen_b}
C {lab_pin.sym} 420 1040 0 0 {name=l108 lab=vdd}
C {asap7/nfet.sym} 400 1140 0 0 {name=N27 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 420 1110 0 0 {name=l109 lab=dn_seen_b}
C {lab_pin.sym} 380 1140 0 0 {name=l110 lab=fb_late}
C {lab_pin.sym} 420 1170 0 0 {name=l111 lab=dn_foot}
C {lab_pin.sym} 420 1140 0 0 {name=l112 lab=vss}
C {asap7/nfet.sym} 400 1220 0 0 {name=N28 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 420 1190 0 0 {name=l113 lab=dn_foot}
C {lab_pin.sym} 380 1220 0 0 {name=l114 lab=dn_eval}
C {lab_pin.sym} 420 1250 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 1220 0 0 {name=l116 lab=vss}
C {asap7/pfet.sym} 800 700 0 0 {name=N29 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 820 670 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l118 lab=up_seen_b}
C {lab_pin.sym} 820 730 0 0 {name=l119 lab=ok_b}
C {lab_pin.sym} 820 700 0 0 {name=l120 lab=vdd}
C {asap7/pfet.sym} 920 700 0 0 {name=N30 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 940 670 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 900 700 0 0 {name=l122 lab=dn_seen_b}
C {lab_pin.sym} 940 730 0 0 {name=l123 lab=ok_b}
C {lab_pin.sym} 940 700 0 0 {name=l124 lab=vdd}
C {asap7/nfet.sym} 800 800 0 0 {name=N31 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 820 770 0 0 {name=l125 lab=ok_b}
C {lab_pin.sym} 780 800 0 0 {name=l126 lab=up_seen_b}
C {lab_pin.sym} 820 830 0 0 {name=l127 lab=ok_mid}
C {lab_pin.sym} 820 800 0 0 {name=l128 lab=vss}
C {asap7/nfet.sym} 800 880 0 0 {name=N32 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 820 850 0 0 {name=l129 lab=ok_mid}
C {lab_pin.sym} 780 880 0 0 {name=l130 lab=dn_seen_b}
C {lab_pin.sym} 820 910 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 880 0 0 {name=l132 lab=vss}
C {asap7/pfet.sym} 1100 700 0 0 {name=N33 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 670 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l134 lab=ok_b}
C {lab_pin.sym} 1120 730 0 0 {name=l135 lab=phase_ok}
C {lab_pin.sym} 1120 700 0 0 {name=l136 lab=vdd}
C {asap7/nfet.sym} 1100 800 0 0 {name=N34 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 770 0 0 {name=l137 lab=phase_ok}
C {lab_pin.sym} 1080 800 0 0 {name=l138 lab=ok_b}
C {lab_pin.sym} 1120 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l140 lab=vss}
