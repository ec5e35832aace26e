v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tri-state phase-frequency detector} 0 -160 0 0 0.3 0.3 {}
T {flip-flop with D=1: precharge node, cleared by reset, then a clocked stage that stays low after the clock falls} 0 -260 0 0 0.2 0.2 {}
T {no pull-up on the clock there, so an output held past the clock's high phase keeps the detector's range at a whole period} 0 -280 0 0 0.2 0.2 {}
T {clear device and pull-up from the precharge node nfin=4: short reset path} 0 -240 0 0 0.2 0.2 {}
T {first inverter nfin=4: drives the reset nand and the complement inverter} 500 -260 0 0 0.2 0.2 {}
T {pass gate nfin=2 matches that inverter, so up and upb (dn and dnb) switch together} 500 -240 0 0 0.2 0.2 {}
T {output inverters nfin=2: about 1 fF of pump switch gates each} 500 -220 0 0 0.2 0.2 {}
T {reset nand nfin=4: keeps the gate part of the reset short} 0 600 0 0 0.2 0.2 {}
T {R1 into the input and Miller capacitance of the reset inverter (nfin=4, L=20n)} 300 600 0 0 0.2 0.2 {}
T {gives about 20 ps that hardly moves over corners, so the pulse stays within 30 to 50 ps} 300 620 0 0 0.2 0.2 {}
T {reset inverter made a nand with clear_b: clear high holds reset high and both flip-flops cleared} 300 640 0 0 0.2 0.2 {}
T {foot nfin=8 in series with N36 only slows the fall of reset, which ends no pulse; the pull-up nfin=2 adds little to reset} 300 660 0 0 0.2 0.2 {}
T {clear inverter nfin=2: static, a light load on hold} 900 640 0 0 0.2 0.2 {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 340 0 0 {name=p2 lab=fb}
C {ipin.sym} -300 380 0 0 {name=p9 lab=clear}
C {opin.sym} 1500 -100 0 0 {name=p3 lab=up}
C {opin.sym} 1500 -60 0 0 {name=p4 lab=upb}
C {opin.sym} 1500 300 0 0 {name=p5 lab=dn}
C {opin.sym} 1500 340 0 0 {name=p6 lab=dnb}
C {iopin.sym} -300 -200 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 0 -160 0 0 {name=N1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=up_stack}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 0 -80 0 0 {name=N2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=up_stack}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=up_pre}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 0 0 0 0 {name=N3 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=up_pre}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 320 -160 0 0 {name=N5 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 340 -190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 300 -160 0 0 {name=l18 lab=up_pre}
C {lab_pin.sym} 340 -130 0 0 {name=l19 lab=up_nand}
C {lab_pin.sym} 340 -160 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 200 -60 0 0 {name=N6 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -90 0 0 {name=l21 lab=up_nand}
C {lab_pin.sym} 180 -60 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 220 -30 0 0 {name=l23 lab=up_mid}
C {lab_pin.sym} 220 -60 0 0 {name=l24 lab=vss}
C {asap7/nfet.sym} 200 20 0 0 {name=N7 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 -10 0 0 {name=l25 lab=up_mid}
C {lab_pin.sym} 180 20 0 0 {name=l26 lab=up_pre}
C {lab_pin.sym} 220 50 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 20 0 0 {name=l28 lab=vss}
C {asap7/pfet.sym} 500 -160 0 0 {name=N8 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 520 -190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 480 -160 0 0 {name=l30 lab=up_nand}
C {lab_pin.sym} 520 -130 0 0 {name=l31 lab=up_buf}
C {lab_pin.sym} 520 -160 0 0 {name=l32 lab=vdd}
C {asap7/nfet.sym} 500 -60 0 0 {name=N9 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 520 -90 0 0 {name=l33 lab=up_buf}
C {lab_pin.sym} 480 -60 0 0 {name=l34 lab=up_nand}
C {lab_pin.sym} 520 -30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 520 -60 0 0 {name=l36 lab=vss}
C {asap7/pfet.sym} 700 -160 0 0 {name=N10 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 720 -190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 680 -160 0 0 {name=l38 lab=up_buf}
C {lab_pin.sym} 720 -130 0 0 {name=l39 lab=upb}
C {lab_pin.sym} 720 -160 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 700 -60 0 0 {name=N11 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 720 -90 0 0 {name=l41 lab=upb}
C {lab_pin.sym} 680 -60 0 0 {name=l42 lab=up_buf}
C {lab_pin.sym} 720 -30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 -60 0 0 {name=l44 lab=vss}
C {asap7/nfet.sym} 900 -160 0 0 {name=N12 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 920 -190 0 0 {name=l45 lab=up_nand}
C {lab_pin.sym} 880 -160 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 920 -130 0 0 {name=l47 lab=up_pass}
C {lab_pin.sym} 920 -160 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 900 -60 0 0 {name=N13 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 920 -90 0 0 {name=l49 lab=up_nand}
C {lab_pin.sym} 880 -60 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l51 lab=up_pass}
C {lab_pin.sym} 920 -60 0 0 {name=l52 lab=vdd}
C {asap7/pfet.sym} 1100 -160 0 0 {name=N14 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 -190 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1080 -160 0 0 {name=l54 lab=up_pass}
C {lab_pin.sym} 1120 -130 0 0 {name=l55 lab=up}
C {lab_pin.sym} 1120 -160 0 0 {name=l56 lab=vdd}
C {asap7/nfet.sym} 1100 -60 0 0 {name=N15 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 -90 0 0 {name=l57 lab=up}
C {lab_pin.sym} 1080 -60 0 0 {name=l58 lab=up_pass}
C {lab_pin.sym} 1120 -30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1120 -60 0 0 {name=l60 lab=vss}
C {asap7/pfet.sym} 0 240 0 0 {name=N16 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 20 270 0 0 {name=l63 lab=dn_stack}
C {lab_pin.sym} 20 240 0 0 {name=l64 lab=vdd}
C {asap7/pfet.sym} 0 320 0 0 {name=N17 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l65 lab=dn_stack}
C {lab_pin.sym} -20 320 0 0 {name=l66 lab=fb}
C {lab_pin.sym} 20 350 0 0 {name=l67 lab=dn_pre}
C {lab_pin.sym} 20 320 0 0 {name=l68 lab=vdd}
C {asap7/nfet.sym} 0 400 0 0 {name=N18 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 370 0 0 {name=l69 lab=dn_pre}
C {lab_pin.sym} -20 400 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 20 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l72 lab=vss}
C {asap7/pfet.sym} 320 240 0 0 {name=N20 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 340 210 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 300 240 0 0 {name=l78 lab=dn_pre}
C {lab_pin.sym} 340 270 0 0 {name=l79 lab=dn_nand}
C {lab_pin.sym} 340 240 0 0 {name=l80 lab=vdd}
C {asap7/nfet.sym} 200 340 0 0 {name=N21 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 310 0 0 {name=l81 lab=dn_nand}
C {lab_pin.sym} 180 340 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 220 370 0 0 {name=l83 lab=dn_mid}
C {lab_pin.sym} 220 340 0 0 {name=l84 lab=vss}
C {asap7/nfet.sym} 200 420 0 0 {name=N22 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 220 390 0 0 {name=l85 lab=dn_mid}
C {lab_pin.sym} 180 420 0 0 {name=l86 lab=dn_pre}
C {lab_pin.sym} 220 450 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 420 0 0 {name=l88 lab=vss}
C {asap7/pfet.sym} 500 240 0 0 {name=N23 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 520 210 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 480 240 0 0 {name=l90 lab=dn_nand}
C {lab_pin.sym} 520 270 0 0 {name=l91 lab=dn_buf}
C {lab_pin.sym} 520 240 0 0 {name=l92 lab=vdd}
C {asap7/nfet.sym} 500 340 0 0 {name=N24 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 520 310 0 0 {name=l93 lab=dn_buf}
C {lab_pin.sym} 480 340 0 0 {name=l94 lab=dn_nand}
C {lab_pin.sym} 520 370 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 520 340 0 0 {name=l96 lab=vss}
C {asap7/pfet.sym} 700 240 0 0 {name=N25 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 720 210 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 680 240 0 0 {name=l98 lab=dn_buf}
C {lab_pin.sym} 720 270 0 0 {name=l99 lab=dnb}
C {lab_pin.sym} 720 240 0 0 {name=l100 lab=vdd}
C {asap7/nfet.sym} 700 340 0 0 {name=N26 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 720 310 0 0 {name=l101 lab=dnb}
C {lab_pin.sym} 680 340 0 0 {name=l102 lab=dn_buf}
C {lab_pin.sym} 720 370 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 720 340 0 0 {name=l104 lab=vss}
C {asap7/nfet.sym} 900 240 0 0 {name=N27 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 920 210 0 0 {name=l105 lab=dn_nand}
C {lab_pin.sym} 880 240 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 920 270 0 0 {name=l107 lab=dn_pass}
C {lab_pin.sym} 920 240 0 0 {name=l108 lab=vss}
C {asap7/pfet.sym} 900 340 0 0 {name=N28 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 920 310 0 0 {name=l109 lab=dn_nand}
C {lab_pin.sym} 880 340 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 920 370 0 0 {name=l111 lab=dn_pass}
C {lab_pin.sym} 920 340 0 0 {name=l112 lab=vdd}
C {asap7/pfet.sym} 1100 240 0 0 {name=N29 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 210 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1080 240 0 0 {name=l114 lab=dn_pass}
C {lab_pin.sym} 1120 270 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 1120 240 0 0 {name=l116 lab=vdd}
C {asap7/nfet.sym} 1100 340 0 0 {name=N30 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1120 310 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 1080 340 0 0 {name=l118 lab=dn_pass}
C {lab_pin.sym} 1120 370 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1120 340 0 0 {name=l120 lab=vss}
C {asap7/pfet.sym} 0 700 0 0 {name=N31 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 670 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l122 lab=up_buf}
C {lab_pin.sym} 20 730 0 0 {name=l123 lab=reset_b}
C {lab_pin.sym} 20 700 0 0 {name=l124 lab=vdd}
C {asap7/pfet.sym} 120 700 0 0 {name=N32 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 140 670 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 100 700 0 0 {name=l126 lab=dn_buf}
C {lab_pin.sym} 140 730 0 0 {name=l127 lab=reset_b}
C {lab_pin.sym} 140 700 0 0 {name=l128 lab=vdd}
C {asap7/nfet.sym} 0 800 0 0 {name=N33 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=reset_b}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=up_buf}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=reset_mid}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vss}
C {asap7/nfet.sym} 0 880 0 0 {name=N34 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 20 850 0 0 {name=l133 lab=reset_mid}
C {lab_pin.sym} -20 880 0 0 {name=l134 lab=dn_buf}
C {lab_pin.sym} 20 910 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l136 lab=vss}
C {asap7/res.sym} 300 750 0 0 {name=R1 value="\{36k*rscale\}"}
C {lab_pin.sym} 300 720 0 0 {name=l137 lab=reset_b}
C {lab_pin.sym} 300 780 0 0 {name=l138 lab=reset_rc}
C {asap7/pfet.sym} 500 700 0 0 {name=N35 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 520 670 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=l140 lab=reset_rc}
C {lab_pin.sym} 520 730 0 0 {name=l141 lab=reset}
C {lab_pin.sym} 520 700 0 0 {name=l142 lab=vdd}
C {asap7/nfet.sym} 500 800 0 0 {name=N36 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 520 770 0 0 {name=l143 lab=reset}
C {lab_pin.sym} 480 800 0 0 {name=l144 lab=reset_rc}
C {lab_pin.sym} 520 830 0 0 {name=l145 lab=reset_foot}
C {lab_pin.sym} 520 800 0 0 {name=l146 lab=vss}
C {asap7/nfet.sym} 500 900 0 0 {name=N37 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 520 870 0 0 {name=l147 lab=reset_foot}
C {lab_pin.sym} 480 900 0 0 {name=l148 lab=clear_b}
C {lab_pin.sym} 520 930 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 520 900 0 0 {name=l150 lab=vss}
C {asap7/pfet.sym} 650 700 0 0 {name=N38 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 670 670 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 630 700 0 0 {name=l152 lab=clear_b}
C {lab_pin.sym} 670 730 0 0 {name=l153 lab=reset}
C {lab_pin.sym} 670 700 0 0 {name=l154 lab=vdd}
C {asap7/pfet.sym} 900 700 0 0 {name=N39 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 920 670 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 880 700 0 0 {name=l156 lab=clear}
C {lab_pin.sym} 920 730 0 0 {name=l157 lab=clear_b}
C {lab_pin.sym} 920 700 0 0 {name=l158 lab=vdd}
C {asap7/nfet.sym} 900 800 0 0 {name=N40 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 920 770 0 0 {name=l159 lab=clear_b}
C {lab_pin.sym} 880 800 0 0 {name=l160 lab=clear}
C {lab_pin.sym} 920 830 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l162 lab=vss}
