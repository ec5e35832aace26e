v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-steering charge pump, up source servoed to the sink} 0 -220 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 160 0 0 {name=p5 lab=b0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=b1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=b2}
C {ipin.sym} -300 280 0 0 {name=p8 lab=b3}
C {ipin.sym} -300 320 0 0 {name=p9 lab=iref}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vctrl}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
T {iref diode, 4 x nfin=4, L=40n: 1.25 uA a fin sets the density of every sink} 80 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 0 0 0 {name=N1 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 280 0 0 0 {name=N2 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 460 0 0 0 {name=N3 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 440 0 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 480 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 640 0 0 0 {name=N4 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 660 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 660 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l16 lab=vss}
T {sink base, 4 x nfin=14, L=40n: 14 units of 5 uA, always on} 80 130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 200 0 0 {name=N5 model=nmos_lvt L=40n nfin=14}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=sink}
C {lab_pin.sym} 80 200 0 1 {name=l18 lab=iref}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 280 200 0 0 {name=N6 model=nmos_lvt L=40n nfin=14}
C {lab_pin.sym} 300 170 0 0 {name=l21 lab=sink}
C {lab_pin.sym} 260 200 0 1 {name=l22 lab=iref}
C {lab_pin.sym} 300 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 300 200 0 0 {name=l24 lab=vss}
C {asap7/nfet.sym} 460 200 0 0 {name=N7 model=nmos_lvt L=40n nfin=14}
C {lab_pin.sym} 480 170 0 0 {name=l25 lab=sink}
C {lab_pin.sym} 440 200 0 1 {name=l26 lab=iref}
C {lab_pin.sym} 480 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 640 200 0 0 {name=N8 model=nmos_lvt L=40n nfin=14}
C {lab_pin.sym} 660 170 0 0 {name=l29 lab=sink}
C {lab_pin.sym} 620 200 0 1 {name=l30 lab=iref}
C {lab_pin.sym} 660 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 660 200 0 0 {name=l32 lab=vss}
T {sink b0, 4 x nfin=1: one unit, series switch nfin=4, L=20n} 80 330 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 400 0 0 {name=N9 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=sink_b0}
C {lab_pin.sym} 80 400 0 1 {name=l34 lab=iref}
C {lab_pin.sym} 120 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=vss}
C {asap7/nfet.sym} 280 400 0 0 {name=N10 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 300 370 0 0 {name=l37 lab=sink_b0}
C {lab_pin.sym} 260 400 0 1 {name=l38 lab=iref}
C {lab_pin.sym} 300 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 460 400 0 0 {name=N11 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 480 370 0 0 {name=l41 lab=sink_b0}
C {lab_pin.sym} 440 400 0 1 {name=l42 lab=iref}
C {lab_pin.sym} 480 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l44 lab=vss}
C {asap7/nfet.sym} 640 400 0 0 {name=N12 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 660 370 0 0 {name=l45 lab=sink_b0}
C {lab_pin.sym} 620 400 0 1 {name=l46 lab=iref}
C {lab_pin.sym} 660 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l48 lab=vss}
C {asap7/nfet.sym} 820 400 0 0 {name=N13 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 840 370 0 0 {name=l49 lab=sink}
C {lab_pin.sym} 800 400 0 1 {name=l50 lab=b0}
C {lab_pin.sym} 840 430 0 0 {name=l51 lab=sink_b0}
C {lab_pin.sym} 840 400 0 0 {name=l52 lab=vss}
T {sink b1, 4 x nfin=2: two units, series switch nfin=8} 80 530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 600 0 0 {name=N14 model=nmos_lvt L=40n nfin=2}
C {lab_pin.sym} 120 570 0 0 {name=l53 lab=sink_b1}
C {lab_pin.sym} 80 600 0 1 {name=l54 lab=iref}
C {lab_pin.sym} 120 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l56 lab=vss}
C {asap7/nfet.sym} 280 600 0 0 {name=N15 model=nmos_lvt L=40n nfin=2}
C {lab_pin.sym} 300 570 0 0 {name=l57 lab=sink_b1}
C {lab_pin.sym} 260 600 0 1 {name=l58 lab=iref}
C {lab_pin.sym} 300 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 300 600 0 0 {name=l60 lab=vss}
C {asap7/nfet.sym} 460 600 0 0 {name=N16 model=nmos_lvt L=40n nfin=2}
C {lab_pin.sym} 480 570 0 0 {name=l61 lab=sink_b1}
C {lab_pin.sym} 440 600 0 1 {name=l62 lab=iref}
C {lab_pin.sym} 480 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l64 lab=vss}
C {asap7/nfet.sym} 640 600 0 0 {name=N17 model=nmos_lvt L=40n nfin=2}
C {lab_pin.sym} 660 570 0 0 {name=l65 lab=sink_b1}
C {lab_pin.sym} 620 600 0 1 {name=l66 lab=iref}
C {lab_pin.sym} 660 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l68 lab=vss}
C {asap7/nfet.sym} 820 600 0 0 {name=N18 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 840 570 0 0 {name=l69 lab=sink}
C {lab_pin.sym} 800 600 0 1 {name=l70 lab=b1}
C {lab_pin.sym} 840 630 0 0 {name=l71 lab=sink_b1}
C {lab_pin.sym} 840 600 0 0 {name=l72 lab=vss}
T {sink b2, 4 x nfin=4: four units, series switch nfin=16} 80 730 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 800 0 0 {name=N19 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 120 770 0 0 {name=l73 lab=sink_b2}
C {lab_pin.sym} 80 800 0 1 {name=l74 lab=iref}
C {lab_pin.sym} 120 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 120 800 0 0 {name=l76 lab=vss}
C {asap7/nfet.sym} 280 800 0 0 {name=N20 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 300 770 0 0 {name=l77 lab=sink_b2}
C {lab_pin.sym} 260 800 0 1 {name=l78 lab=iref}
C {lab_pin.sym} 300 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 300 800 0 0 {name=l80 lab=vss}
C {asap7/nfet.sym} 460 800 0 0 {name=N21 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 480 770 0 0 {name=l81 lab=sink_b2}
C {lab_pin.sym} 440 800 0 1 {name=l82 lab=iref}
C {lab_pin.sym} 480 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l84 lab=vss}
C {asap7/nfet.sym} 640 800 0 0 {name=N22 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 660 770 0 0 {name=l85 lab=sink_b2}
C {lab_pin.sym} 620 800 0 1 {name=l86 lab=iref}
C {lab_pin.sym} 660 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l88 lab=vss}
C {asap7/nfet.sym} 820 800 0 0 {name=N23 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 840 770 0 0 {name=l89 lab=sink}
C {lab_pin.sym} 800 800 0 1 {name=l90 lab=b2}
C {lab_pin.sym} 840 830 0 0 {name=l91 lab=sink_b2}
C {lab_pin.sym} 840 800 0 0 {name=l92 lab=vss}
T {sink b3, 4 x nfin=8: eight units, series switch nfin=32, static, so wide enough to drop under 15 mV} 80 930 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 1000 0 0 {name=N24 model=nmos_lvt L=40n nfin=8}
C {lab_pin.sym} 120 970 0 0 {name=l93 lab=sink_b3}
C {lab_pin.sym} 80 1000 0 1 {name=l94 lab=iref}
C {lab_pin.sym} 120 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 120 1000 0 0 {name=l96 lab=vss}
C {asap7/nfet.sym} 280 1000 0 0 {name=N25 model=nmos_lvt L=40n nfin=8}
C {lab_pin.sym} 300 970 0 0 {name=l97 lab=sink_b3}
C {lab_pin.sym} 260 1000 0 1 {name=l98 lab=iref}
C {lab_pin.sym} 300 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 300 1000 0 0 {name=l100 lab=vss}
C {asap7/nfet.sym} 460 1000 0 0 {name=N26 model=nmos_lvt L=40n nfin=8}
C {lab_pin.sym} 480 970 0 0 {name=l101 lab=sink_b3}
C {lab_pin.sym} 440 1000 0 1 {name=l102 lab=iref}
C {lab_pin.sym} 480 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=l104 lab=vss}
C {asap7/nfet.sym} 640 1000 0 0 {name=N27 model=nmos_lvt L=40n nfin=8}
C {lab_pin.sym} 660 970 0 0 {name=l105 lab=sink_b3}
C {lab_pin.sym} 620 1000 0 1 {name=l106 lab=iref}
C {lab_pin.sym} 660 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 660 1000 0 0 {name=l108 lab=vss}
C {asap7/nfet.sym} 820 1000 0 0 {name=N28 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 840 970 0 0 {name=l109 lab=sink}
C {lab_pin.sym} 800 1000 0 1 {name=l110 lab=b3}
C {lab_pin.sym} 840 1030 0 0 {name=l111 lab=sink_b3}
C {lab_pin.sym} 840 1000 0 0 {name=l112 lab=vss}
T {dn steering, nfin=16, L=20n: wide for headroom at vctrl 0.2 V, the pair is equal so both paths drop the same} 80 1130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 1200 0 0 {name=N29 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 120 1170 0 0 {name=l113 lab=vctrl}
C {lab_pin.sym} 80 1200 0 1 {name=l114 lab=dn}
C {lab_pin.sym} 120 1230 0 0 {name=l115 lab=sink}
C {lab_pin.sym} 120 1200 0 0 {name=l116 lab=vss}
C {asap7/nfet.sym} 280 1200 0 0 {name=N30 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 300 1170 0 0 {name=l117 lab=dummy}
C {lab_pin.sym} 260 1200 0 1 {name=l118 lab=dnb}
C {lab_pin.sym} 300 1230 0 0 {name=l119 lab=sink}
C {lab_pin.sym} 300 1200 0 0 {name=l120 lab=vss}
T {up steering, nfin=24, L=20n: wider than dn because it sees less gate drive at low vctrl} 80 1330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 1400 0 0 {name=N31 model=pmos_lvt L=20n nfin=24}
C {lab_pin.sym} 120 1370 0 0 {name=l121 lab=source}
C {lab_pin.sym} 80 1400 0 1 {name=l122 lab=upb}
C {lab_pin.sym} 120 1430 0 0 {name=l123 lab=vctrl}
C {lab_pin.sym} 120 1400 0 0 {name=l124 lab=vdd}
C {asap7/pfet.sym} 280 1400 0 0 {name=N32 model=pmos_lvt L=20n nfin=24}
C {lab_pin.sym} 300 1370 0 0 {name=l125 lab=source}
C {lab_pin.sym} 260 1400 0 1 {name=l126 lab=up}
C {lab_pin.sym} 300 1430 0 0 {name=l127 lab=dummy}
C {lab_pin.sym} 300 1400 0 0 {name=l128 lab=vdd}
T {up source, 4 x nfin=16, L=40n: its gate comes from the servo, so up matches dn at the dummy node} 80 1530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 1600 0 0 {name=N33 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 120 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 80 1600 0 1 {name=l130 lab=source_gate}
C {lab_pin.sym} 120 1630 0 0 {name=l131 lab=source}
C {lab_pin.sym} 120 1600 0 0 {name=l132 lab=vdd}
C {asap7/pfet.sym} 280 1600 0 0 {name=N34 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 300 1570 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 260 1600 0 1 {name=l134 lab=source_gate}
C {lab_pin.sym} 300 1630 0 0 {name=l135 lab=source}
C {lab_pin.sym} 300 1600 0 0 {name=l136 lab=vdd}
C {asap7/pfet.sym} 460 1600 0 0 {name=N35 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 480 1570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 440 1600 0 1 {name=l138 lab=source_gate}
C {lab_pin.sym} 480 1630 0 0 {name=l139 lab=source}
C {lab_pin.sym} 480 1600 0 0 {name=l140 lab=vdd}
C {asap7/pfet.sym} 640 1600 0 0 {name=N36 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 660 1570 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 620 1600 0 1 {name=l142 lab=source_gate}
C {lab_pin.sym} 660 1630 0 0 {name=l143 lab=source}
C {lab_pin.sym} 660 1600 0 0 {name=l144 lab=vdd}
T {servo tail, nfin=4, L=40n: 5 uA from iref, below vctrl 0.25 V it leaves saturation and the pair runs on less current} 80 1730 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 1800 0 0 {name=N37 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 120 1770 0 0 {name=l145 lab=tail}
C {lab_pin.sym} 80 1800 0 1 {name=l146 lab=iref}
C {lab_pin.sym} 120 1830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 120 1800 0 0 {name=l148 lab=vss}
T {servo pair, 4 x nfin=1 a side, slvt: the lowest threshold keeps the pair conducting at vctrl 0.2 V} 80 1930 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 2000 0 0 {name=N38 model=nmos_slvt L=40n nfin=1}
C {lab_pin.sym} 120 1970 0 0 {name=l149 lab=drain_a}
C {lab_pin.sym} 80 2000 0 1 {name=l150 lab=dummy}
C {lab_pin.sym} 120 2030 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 120 2000 0 0 {name=l152 lab=vss}
C {asap7/nfet.sym} 280 2000 0 0 {name=N39 model=nmos_slvt L=40n nfin=1}
C {lab_pin.sym} 300 1970 0 0 {name=l153 lab=drain_a}
C {lab_pin.sym} 260 2000 0 1 {name=l154 lab=dummy}
C {lab_pin.sym} 300 2030 0 0 {name=l155 lab=tail}
C {lab_pin.sym} 300 2000 0 0 {name=l156 lab=vss}
C {asap7/nfet.sym} 460 2000 0 0 {name=N40 model=nmos_slvt L=40n nfin=1}
C {lab_pin.sym} 480 1970 0 0 {name=l157 lab=drain_a}
C {lab_pin.sym} 440 2000 0 1 {name=l158 lab=dummy}
C {lab_pin.sym} 480 2030 0 0 {name=l159 lab=tail}
C {lab_pin.sym} 480 2000 0 0 {name=l160 lab=vss}
C {asap7/nfet.sym} 640 2000 0 0 {name=N41 model=nmos_slvt L=40n nfin=1}
C {lab_pin.sym} 660 1970 0 0 {name=l161 lab=drain_a}
C {lab_pin.sym} 620 2000 0 1 {name=l162 lab=dummy}
C {lab_pin.sym} 660 2030 0 0 {name=l163 lab=tail}
C {lab_pin.sym} 660 2000 0 0 {name=l164 lab=vss}
C {asap7/nfet.sym} 820 2000 0 0 {name=N42 model=nmos_slvt L=40n nfin=1}
C {lab_pin.sym} 840 1970 0 0 {name=l165 lab=drain_b}
C {lab_pin.sym} 800 2000 0 1 {name=l166 lab=vctrl}
C {lab_pin.sym} 840 2030 0 0 {name=l167 lab=tail}
C {lab_pin.sym} 840 2000 0 0 {name=l168 lab=vss}
C {asap7/nfet.sym} 1000 2000 0 0 {name=N43 model=nmos_slvt L=40n nfin=1}
C {lab_pin.sym} 1020 1970 0 0 {name=l169 lab=drain_b}
C {lab_pin.sym} 980 2000 0 1 {name=l170 lab=vctrl}
C {lab_pin.sym} 1020 2030 0 0 {name=l171 lab=tail}
C {lab_pin.sym} 1020 2000 0 0 {name=l172 lab=vss}
C {asap7/nfet.sym} 1180 2000 0 0 {name=N44 model=nmos_slvt L=40n nfin=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l173 lab=drain_b}
C {lab_pin.sym} 1160 2000 0 1 {name=l174 lab=vctrl}
C {lab_pin.sym} 1200 2030 0 0 {name=l175 lab=tail}
C {lab_pin.sym} 1200 2000 0 0 {name=l176 lab=vss}
C {asap7/nfet.sym} 1360 2000 0 0 {name=N45 model=nmos_slvt L=40n nfin=1}
C {lab_pin.sym} 1380 1970 0 0 {name=l177 lab=drain_b}
C {lab_pin.sym} 1340 2000 0 1 {name=l178 lab=vctrl}
C {lab_pin.sym} 1380 2030 0 0 {name=l179 lab=tail}
C {lab_pin.sym} 1380 2000 0 0 {name=l180 lab=vss}
T {servo loads, 4 x nfin=1, L=40n each: diodes low in vsg leave the pair 0.15 V at vctrl 0.45 V} 80 2130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 2200 0 0 {name=N46 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 120 2170 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 80 2200 0 1 {name=l182 lab=drain_a}
C {lab_pin.sym} 120 2230 0 0 {name=l183 lab=drain_a}
C {lab_pin.sym} 120 2200 0 0 {name=l184 lab=vdd}
C {asap7/pfet.sym} 280 2200 0 0 {name=N47 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 300 2170 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 260 2200 0 1 {name=l186 lab=drain_a}
C {lab_pin.sym} 300 2230 0 0 {name=l187 lab=drain_a}
C {lab_pin.sym} 300 2200 0 0 {name=l188 lab=vdd}
C {asap7/pfet.sym} 460 2200 0 0 {name=N48 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 480 2170 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 440 2200 0 1 {name=l190 lab=drain_a}
C {lab_pin.sym} 480 2230 0 0 {name=l191 lab=drain_a}
C {lab_pin.sym} 480 2200 0 0 {name=l192 lab=vdd}
C {asap7/pfet.sym} 640 2200 0 0 {name=N49 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 660 2170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 620 2200 0 1 {name=l194 lab=drain_a}
C {lab_pin.sym} 660 2230 0 0 {name=l195 lab=drain_a}
C {lab_pin.sym} 660 2200 0 0 {name=l196 lab=vdd}
C {asap7/pfet.sym} 820 2200 0 0 {name=N50 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 840 2170 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 800 2200 0 1 {name=l198 lab=drain_b}
C {lab_pin.sym} 840 2230 0 0 {name=l199 lab=drain_b}
C {lab_pin.sym} 840 2200 0 0 {name=l200 lab=vdd}
C {asap7/pfet.sym} 1000 2200 0 0 {name=N51 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1020 2170 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 980 2200 0 1 {name=l202 lab=drain_b}
C {lab_pin.sym} 1020 2230 0 0 {name=l203 lab=drain_b}
C {lab_pin.sym} 1020 2200 0 0 {name=l204 lab=vdd}
C {asap7/pfet.sym} 1180 2200 0 0 {name=N52 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1200 2170 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1160 2200 0 1 {name=l206 lab=drain_b}
C {lab_pin.sym} 1200 2230 0 0 {name=l207 lab=drain_b}
C {lab_pin.sym} 1200 2200 0 0 {name=l208 lab=vdd}
C {asap7/pfet.sym} 1360 2200 0 0 {name=N53 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1380 2170 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1340 2200 0 1 {name=l210 lab=drain_b}
C {lab_pin.sym} 1380 2230 0 0 {name=l211 lab=drain_b}
C {lab_pin.sym} 1380 2200 0 0 {name=l212 lab=vdd}
T {servo output mirrors, 4 x nfin=1, L=40n each: the output sits on mirror drains only, so it swings rail to rail} 80 2330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 2400 0 0 {name=N54 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 120 2370 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 80 2400 0 1 {name=l214 lab=drain_a}
C {lab_pin.sym} 120 2430 0 0 {name=l215 lab=source_gate}
C {lab_pin.sym} 120 2400 0 0 {name=l216 lab=vdd}
C {asap7/pfet.sym} 280 2400 0 0 {name=N55 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 300 2370 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 260 2400 0 1 {name=l218 lab=drain_a}
C {lab_pin.sym} 300 2430 0 0 {name=l219 lab=source_gate}
C {lab_pin.sym} 300 2400 0 0 {name=l220 lab=vdd}
C {asap7/pfet.sym} 460 2400 0 0 {name=N56 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 480 2370 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 440 2400 0 1 {name=l222 lab=drain_a}
C {lab_pin.sym} 480 2430 0 0 {name=l223 lab=source_gate}
C {lab_pin.sym} 480 2400 0 0 {name=l224 lab=vdd}
C {asap7/pfet.sym} 640 2400 0 0 {name=N57 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 660 2370 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 620 2400 0 1 {name=l226 lab=drain_a}
C {lab_pin.sym} 660 2430 0 0 {name=l227 lab=source_gate}
C {lab_pin.sym} 660 2400 0 0 {name=l228 lab=vdd}
C {asap7/pfet.sym} 820 2400 0 0 {name=N58 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 840 2370 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 800 2400 0 1 {name=l230 lab=drain_b}
C {lab_pin.sym} 840 2430 0 0 {name=l231 lab=fold}
C {lab_pin.sym} 840 2400 0 0 {name=l232 lab=vdd}
C {asap7/pfet.sym} 1000 2400 0 0 {name=N59 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1020 2370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 980 2400 0 1 {name=l234 lab=drain_b}
C {lab_pin.sym} 1020 2430 0 0 {name=l235 lab=fold}
C {lab_pin.sym} 1020 2400 0 0 {name=l236 lab=vdd}
C {asap7/pfet.sym} 1180 2400 0 0 {name=N60 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1160 2400 0 1 {name=l238 lab=drain_b}
C {lab_pin.sym} 1200 2430 0 0 {name=l239 lab=fold}
C {lab_pin.sym} 1200 2400 0 0 {name=l240 lab=vdd}
C {asap7/pfet.sym} 1360 2400 0 0 {name=N61 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1380 2370 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1340 2400 0 1 {name=l242 lab=drain_b}
C {lab_pin.sym} 1380 2430 0 0 {name=l243 lab=fold}
C {lab_pin.sym} 1380 2400 0 0 {name=l244 lab=vdd}
T {servo fold, 4 x nfin=1, L=40n each} 80 2530 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 2600 0 0 {name=N62 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 120 2570 0 0 {name=l245 lab=fold}
C {lab_pin.sym} 80 2600 0 1 {name=l246 lab=fold}
C {lab_pin.sym} 120 2630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 120 2600 0 0 {name=l248 lab=vss}
C {asap7/nfet.sym} 280 2600 0 0 {name=N63 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 300 2570 0 0 {name=l249 lab=fold}
C {lab_pin.sym} 260 2600 0 1 {name=l250 lab=fold}
C {lab_pin.sym} 300 2630 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 300 2600 0 0 {name=l252 lab=vss}
C {asap7/nfet.sym} 460 2600 0 0 {name=N64 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 480 2570 0 0 {name=l253 lab=fold}
C {lab_pin.sym} 440 2600 0 1 {name=l254 lab=fold}
C {lab_pin.sym} 480 2630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 480 2600 0 0 {name=l256 lab=vss}
C {asap7/nfet.sym} 640 2600 0 0 {name=N65 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 660 2570 0 0 {name=l257 lab=fold}
C {lab_pin.sym} 620 2600 0 1 {name=l258 lab=fold}
C {lab_pin.sym} 660 2630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 660 2600 0 0 {name=l260 lab=vss}
C {asap7/nfet.sym} 820 2600 0 0 {name=N66 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 840 2570 0 0 {name=l261 lab=source_gate}
C {lab_pin.sym} 800 2600 0 1 {name=l262 lab=fold}
C {lab_pin.sym} 840 2630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 840 2600 0 0 {name=l264 lab=vss}
C {asap7/nfet.sym} 1000 2600 0 0 {name=N67 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1020 2570 0 0 {name=l265 lab=source_gate}
C {lab_pin.sym} 980 2600 0 1 {name=l266 lab=fold}
C {lab_pin.sym} 1020 2630 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1020 2600 0 0 {name=l268 lab=vss}
C {asap7/nfet.sym} 1180 2600 0 0 {name=N68 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1200 2570 0 0 {name=l269 lab=source_gate}
C {lab_pin.sym} 1160 2600 0 1 {name=l270 lab=fold}
C {lab_pin.sym} 1200 2630 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1200 2600 0 0 {name=l272 lab=vss}
C {asap7/nfet.sym} 1360 2600 0 0 {name=N69 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1380 2570 0 0 {name=l273 lab=source_gate}
C {lab_pin.sym} 1340 2600 0 1 {name=l274 lab=fold}
C {lab_pin.sym} 1380 2630 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1380 2600 0 0 {name=l276 lab=vss}
T {servo compensation: Miller 0.4p across the up source, 1p holds the dummy node through unequal pulses} 80 2730 0 0 0.2 0.2 {}
C {asap7/capa.sym} 100 2800 0 0 {name=C1 value="\{1p*cscale\}"}
C {lab_pin.sym} 100 2770 0 0 {name=l277 lab=dummy}
C {lab_pin.sym} 100 2830 0 0 {name=l278 lab=vss}
C {asap7/capa.sym} 280 2800 0 0 {name=C2 value="\{0.4p*cscale\}"}
C {lab_pin.sym} 280 2770 0 0 {name=l279 lab=source_gate}
C {lab_pin.sym} 280 2830 0 0 {name=l280 lab=dummy}
C {asap7/capa.sym} 460 2800 0 0 {name=C3 value="\{0.2p*cscale\}"}
C {lab_pin.sym} 460 2770 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 460 2830 0 0 {name=l282 lab=source_gate}
