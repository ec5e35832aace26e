v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica-feedback bias for the ring starve gates} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vctrl}
C {opin.sym} -400 80 0 0 {name=p2 lab=vnb}
C {opin.sym} -400 120 0 0 {name=p3 lab=vpb}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -600 0 0 {name=NPA1 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=sa}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 600 -600 0 0 {name=NPB1 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 620 -630 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 580 -600 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 620 -570 0 0 {name=l7 lab=x}
C {lab_pin.sym} 620 -600 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 0 -450 0 0 {name=NNA1 model=nmos_lvt L=40n nfin=16}
C {lab_pin.sym} 20 -480 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -20 -450 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 -420 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -450 0 0 {name=l12 lab=vss}
C {asap7/pfet.sym} 120 -600 0 0 {name=NPA2 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 140 -630 0 0 {name=l17 lab=sa}
C {lab_pin.sym} 100 -600 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 140 -570 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 140 -600 0 0 {name=l20 lab=vdd}
C {asap7/pfet.sym} 720 -600 0 0 {name=NPB2 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 740 -630 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 700 -600 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 740 -570 0 0 {name=l23 lab=x}
C {lab_pin.sym} 740 -600 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 120 -450 0 0 {name=NNA2 model=nmos_lvt L=40n nfin=16}
C {lab_pin.sym} 140 -480 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 100 -450 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 140 -420 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 140 -450 0 0 {name=l28 lab=vss}
C {asap7/pfet.sym} 240 -600 0 0 {name=NPA3 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 260 -630 0 0 {name=l33 lab=sa}
C {lab_pin.sym} 220 -600 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 260 -570 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 260 -600 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 840 -600 0 0 {name=NPB3 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 860 -630 0 0 {name=l37 lab=sb}
C {lab_pin.sym} 820 -600 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 860 -570 0 0 {name=l39 lab=x}
C {lab_pin.sym} 860 -600 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 240 -450 0 0 {name=NNA3 model=nmos_lvt L=40n nfin=16}
C {lab_pin.sym} 260 -480 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 220 -450 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 260 -420 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 260 -450 0 0 {name=l44 lab=vss}
C {asap7/pfet.sym} 360 -600 0 0 {name=NPA4 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 380 -630 0 0 {name=l49 lab=sa}
C {lab_pin.sym} 340 -600 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 380 -570 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 380 -600 0 0 {name=l52 lab=vdd}
C {asap7/pfet.sym} 960 -600 0 0 {name=NPB4 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 980 -630 0 0 {name=l53 lab=sb}
C {lab_pin.sym} 940 -600 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 980 -570 0 0 {name=l55 lab=x}
C {lab_pin.sym} 980 -600 0 0 {name=l56 lab=vdd}
C {asap7/nfet.sym} 360 -450 0 0 {name=NNA4 model=nmos_lvt L=40n nfin=16}
C {lab_pin.sym} 380 -480 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 340 -450 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 380 -420 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 380 -450 0 0 {name=l60 lab=vss}
C {asap7/res.sym} 1200 -350 0 0 {name=R1 value="\{1.234k*rscale\}"}
C {lab_pin.sym} 1200 -380 0 0 {name=l65 lab=x}
C {lab_pin.sym} 1200 -320 0 0 {name=l66 lab=vss}
T {reference: the amplifier below holds x at nbias, so R1 carries Vgs(NNA)/R1, about 251 uA at tt. NNA is 8 x nfin=16, L=40n, and an offset moves the current by dVt over 0.31 V instead of over the 79 mV that the constant-gm cell put on R1. Every branch of the cell runs at 32 times its first current, so the bias noise on vnb and vpb is 15 dB lower} 0 -680 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 -450 0 0 {name=NS1 model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 1420 -480 0 0 {name=l67 lab=start}
C {lab_pin.sym} 1380 -450 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 1420 -420 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1420 -450 0 0 {name=l70 lab=vss}
C {asap7/nfet.sym} 1600 -450 0 0 {name=NS2 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 1620 -480 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 1580 -450 0 0 {name=l72 lab=start}
C {lab_pin.sym} 1620 -420 0 0 {name=l73 lab=nbias}
C {lab_pin.sym} 1620 -450 0 0 {name=l74 lab=vss}
C {asap7/res.sym} 1400 -600 0 0 {name=R2 value="\{100k*rscale\}"}
C {lab_pin.sym} 1400 -630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1400 -570 0 0 {name=l76 lab=start}
T {start-up, off once nbias is up. NS2 has 4 fins, because at 32 the operating point of the ring decks failed at ff_cold, and at tt a supply ramp starts the ring as fast with 4} 1400 -680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -200 0 0 {name=NPC1 model=pmos_lvt L=40n nfin=45}
C {lab_pin.sym} 20 -230 0 0 {name=l77 lab=sc}
C {lab_pin.sym} -20 -200 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 20 -170 0 0 {name=l79 lab=vnb}
C {lab_pin.sym} 20 -200 0 0 {name=l80 lab=vdd}
C {asap7/pfet.sym} 600 -200 0 0 {name=NPD1 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 620 -230 0 0 {name=l81 lab=sd}
C {lab_pin.sym} 580 -200 0 0 {name=l82 lab=pc}
C {lab_pin.sym} 620 -170 0 0 {name=l83 lab=pc}
C {lab_pin.sym} 620 -200 0 0 {name=l84 lab=vdd}
C {asap7/pfet.sym} 1200 -200 0 0 {name=NPE1 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 1220 -230 0 0 {name=l85 lab=se}
C {lab_pin.sym} 1180 -200 0 0 {name=l86 lab=pc}
C {lab_pin.sym} 1220 -170 0 0 {name=l87 lab=vnb}
C {lab_pin.sym} 1220 -200 0 0 {name=l88 lab=vdd}
C {asap7/nfet.sym} 600 -50 0 0 {name=NNC1 model=nmos_lvt L=40n nfin=64}
C {lab_pin.sym} 620 -80 0 0 {name=l89 lab=pc}
C {lab_pin.sym} 580 -50 0 0 {name=l90 lab=vctrl}
C {lab_pin.sym} 620 -20 0 0 {name=l91 lab=rc}
C {lab_pin.sym} 620 -50 0 0 {name=l92 lab=vss}
C {asap7/nfet.sym} 0 100 0 0 {name=NND1 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 20 70 0 0 {name=l93 lab=vnb}
C {lab_pin.sym} -20 100 0 0 {name=l94 lab=vnb}
C {lab_pin.sym} 20 130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l96 lab=vss}
C {asap7/pfet.sym} 120 -200 0 0 {name=NPC2 model=pmos_lvt L=40n nfin=45}
C {lab_pin.sym} 140 -230 0 0 {name=l97 lab=sc}
C {lab_pin.sym} 100 -200 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 140 -170 0 0 {name=l99 lab=vnb}
C {lab_pin.sym} 140 -200 0 0 {name=l100 lab=vdd}
C {asap7/pfet.sym} 720 -200 0 0 {name=NPD2 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 740 -230 0 0 {name=l101 lab=sd}
C {lab_pin.sym} 700 -200 0 0 {name=l102 lab=pc}
C {lab_pin.sym} 740 -170 0 0 {name=l103 lab=pc}
C {lab_pin.sym} 740 -200 0 0 {name=l104 lab=vdd}
C {asap7/pfet.sym} 1320 -200 0 0 {name=NPE2 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 1340 -230 0 0 {name=l105 lab=se}
C {lab_pin.sym} 1300 -200 0 0 {name=l106 lab=pc}
C {lab_pin.sym} 1340 -170 0 0 {name=l107 lab=vnb}
C {lab_pin.sym} 1340 -200 0 0 {name=l108 lab=vdd}
C {asap7/nfet.sym} 720 -50 0 0 {name=NNC2 model=nmos_lvt L=40n nfin=64}
C {lab_pin.sym} 740 -80 0 0 {name=l109 lab=pc}
C {lab_pin.sym} 700 -50 0 0 {name=l110 lab=vctrl}
C {lab_pin.sym} 740 -20 0 0 {name=l111 lab=rc}
C {lab_pin.sym} 740 -50 0 0 {name=l112 lab=vss}
C {asap7/nfet.sym} 120 100 0 0 {name=NND2 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 140 70 0 0 {name=l113 lab=vnb}
C {lab_pin.sym} 100 100 0 0 {name=l114 lab=vnb}
C {lab_pin.sym} 140 130 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 140 100 0 0 {name=l116 lab=vss}
C {asap7/pfet.sym} 240 -200 0 0 {name=NPC3 model=pmos_lvt L=40n nfin=45}
C {lab_pin.sym} 260 -230 0 0 {name=l117 lab=sc}
C {lab_pin.sym} 220 -200 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} 260 -170 0 0 {name=l119 lab=vnb}
C {lab_pin.sym} 260 -200 0 0 {name=l120 lab=vdd}
C {asap7/pfet.sym} 840 -200 0 0 {name=NPD3 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 860 -230 0 0 {name=l121 lab=sd}
C {lab_pin.sym} 820 -200 0 0 {name=l122 lab=pc}
C {lab_pin.sym} 860 -170 0 0 {name=l123 lab=pc}
C {lab_pin.sym} 860 -200 0 0 {name=l124 lab=vdd}
C {asap7/pfet.sym} 1440 -200 0 0 {name=NPE3 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 1460 -230 0 0 {name=l125 lab=se}
C {lab_pin.sym} 1420 -200 0 0 {name=l126 lab=pc}
C {lab_pin.sym} 1460 -170 0 0 {name=l127 lab=vnb}
C {lab_pin.sym} 1460 -200 0 0 {name=l128 lab=vdd}
C {asap7/nfet.sym} 840 -50 0 0 {name=NNC3 model=nmos_lvt L=40n nfin=64}
C {lab_pin.sym} 860 -80 0 0 {name=l129 lab=pc}
C {lab_pin.sym} 820 -50 0 0 {name=l130 lab=vctrl}
C {lab_pin.sym} 860 -20 0 0 {name=l131 lab=rc}
C {lab_pin.sym} 860 -50 0 0 {name=l132 lab=vss}
C {asap7/nfet.sym} 240 100 0 0 {name=NND3 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 260 70 0 0 {name=l133 lab=vnb}
C {lab_pin.sym} 220 100 0 0 {name=l134 lab=vnb}
C {lab_pin.sym} 260 130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 260 100 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 360 -200 0 0 {name=NPC4 model=pmos_lvt L=40n nfin=45}
C {lab_pin.sym} 380 -230 0 0 {name=l137 lab=sc}
C {lab_pin.sym} 340 -200 0 0 {name=l138 lab=pbias}
C {lab_pin.sym} 380 -170 0 0 {name=l139 lab=vnb}
C {lab_pin.sym} 380 -200 0 0 {name=l140 lab=vdd}
C {asap7/pfet.sym} 960 -200 0 0 {name=NPD4 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 980 -230 0 0 {name=l141 lab=sd}
C {lab_pin.sym} 940 -200 0 0 {name=l142 lab=pc}
C {lab_pin.sym} 980 -170 0 0 {name=l143 lab=pc}
C {lab_pin.sym} 980 -200 0 0 {name=l144 lab=vdd}
C {asap7/pfet.sym} 1560 -200 0 0 {name=NPE4 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 1580 -230 0 0 {name=l145 lab=se}
C {lab_pin.sym} 1540 -200 0 0 {name=l146 lab=pc}
C {lab_pin.sym} 1580 -170 0 0 {name=l147 lab=vnb}
C {lab_pin.sym} 1580 -200 0 0 {name=l148 lab=vdd}
C {asap7/nfet.sym} 960 -50 0 0 {name=NNC4 model=nmos_lvt L=40n nfin=64}
C {lab_pin.sym} 980 -80 0 0 {name=l149 lab=pc}
C {lab_pin.sym} 940 -50 0 0 {name=l150 lab=vctrl}
C {lab_pin.sym} 980 -20 0 0 {name=l151 lab=rc}
C {lab_pin.sym} 980 -50 0 0 {name=l152 lab=vss}
C {asap7/nfet.sym} 360 100 0 0 {name=NND4 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 380 70 0 0 {name=l153 lab=vnb}
C {lab_pin.sym} 340 100 0 0 {name=l154 lab=vnb}
C {lab_pin.sym} 380 130 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l156 lab=vss}
C {asap7/res.sym} 800 50 0 0 {name=R3 value="\{156.25*rscale\}"}
C {lab_pin.sym} 800 20 0 0 {name=l157 lab=rc}
C {lab_pin.sym} 800 80 0 0 {name=l158 lab=vss}
T {reference current plus a degenerated vctrl current into the master, which sets the band span} 0 -280 0 0 0.2 0.2 {}
T {master 32 x nfin=6, L=40n: mirrors into the ring starve groups, which run at the same density. Few fins for the current keep gm/Id low, so an offset on the master moves the ring current less} 0 160 0 0 0.2 0.2 {}
C {asap7/capa.sym} 700 130 0 0 {name=C2 value="\{15.8p*cscale\}"}
C {lab_pin.sym} 700 100 0 0 {name=l159 lab=vnb}
C {lab_pin.sym} 700 160 0 0 {name=l160 lab=vss}
T {15.8p on vnb: 32 times the 400f that brought the bias response to 100 MHz supply ripple into phase, plus 31 times the ring's own gate load. vctrl to vnb stays flat to 230 MHz} 700 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 300 0 0 {name=NPR1 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 20 270 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l162 lab=vpb}
C {lab_pin.sym} 20 330 0 0 {name=l163 lab=rtop}
C {lab_pin.sym} 20 300 0 0 {name=l164 lab=vdd}
C {asap7/nfet.sym} 0 600 0 0 {name=NNR1 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 20 570 0 0 {name=l165 lab=rbot}
C {lab_pin.sym} -20 600 0 0 {name=l166 lab=vnb}
C {lab_pin.sym} 20 630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l168 lab=vss}
C {asap7/pfet.sym} 120 300 0 0 {name=NPR2 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 140 270 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 100 300 0 0 {name=l170 lab=vpb}
C {lab_pin.sym} 140 330 0 0 {name=l171 lab=rtop}
C {lab_pin.sym} 140 300 0 0 {name=l172 lab=vdd}
C {asap7/nfet.sym} 120 600 0 0 {name=NNR2 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 140 570 0 0 {name=l173 lab=rbot}
C {lab_pin.sym} 100 600 0 0 {name=l174 lab=vnb}
C {lab_pin.sym} 140 630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 140 600 0 0 {name=l176 lab=vss}
C {asap7/pfet.sym} 240 300 0 0 {name=NPR3 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 260 270 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l178 lab=vpb}
C {lab_pin.sym} 260 330 0 0 {name=l179 lab=rtop}
C {lab_pin.sym} 260 300 0 0 {name=l180 lab=vdd}
C {asap7/nfet.sym} 240 600 0 0 {name=NNR3 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 260 570 0 0 {name=l181 lab=rbot}
C {lab_pin.sym} 220 600 0 0 {name=l182 lab=vnb}
C {lab_pin.sym} 260 630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 260 600 0 0 {name=l184 lab=vss}
C {asap7/pfet.sym} 360 300 0 0 {name=NPR4 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 380 270 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 340 300 0 0 {name=l186 lab=vpb}
C {lab_pin.sym} 380 330 0 0 {name=l187 lab=rtop}
C {lab_pin.sym} 380 300 0 0 {name=l188 lab=vdd}
C {asap7/nfet.sym} 360 600 0 0 {name=NNR4 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 380 570 0 0 {name=l189 lab=rbot}
C {lab_pin.sym} 340 600 0 0 {name=l190 lab=vnb}
C {lab_pin.sym} 380 630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l192 lab=vss}
C {asap7/pfet.sym} 600 400 0 0 {name=NPX1 model=pmos_lvt L=20n nfin=512}
C {lab_pin.sym} 620 370 0 0 {name=l193 lab=rtop}
C {lab_pin.sym} 580 400 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 620 430 0 0 {name=l195 lab=replica}
C {lab_pin.sym} 620 400 0 0 {name=l196 lab=vdd}
C {asap7/nfet.sym} 600 500 0 0 {name=NNX1 model=nmos_lvt L=20n nfin=512}
C {lab_pin.sym} 620 470 0 0 {name=l197 lab=replica}
C {lab_pin.sym} 580 500 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 620 530 0 0 {name=l199 lab=rbot}
C {lab_pin.sym} 620 500 0 0 {name=l200 lab=vss}
T {replica half-stage, 16 x nfin=9 per starve group at the ring starve density, both switches on} 0 220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=NPT1 model=pmos_lvt L=40n nfin=384}
C {lab_pin.sym} 20 770 0 0 {name=l201 lab=st}
C {lab_pin.sym} -20 800 0 0 {name=l202 lab=pbias}
C {lab_pin.sym} 20 830 0 0 {name=l203 lab=tail}
C {lab_pin.sym} 20 800 0 0 {name=l204 lab=vdd}
C {asap7/pfet.sym} 0 950 0 0 {name=NPI1 model=pmos_slvt L=40n nfin=1024}
C {lab_pin.sym} 20 920 0 0 {name=l205 lab=tail}
C {lab_pin.sym} -20 950 0 0 {name=l206 lab=replica}
C {lab_pin.sym} 20 980 0 0 {name=l207 lab=oa}
C {lab_pin.sym} 20 950 0 0 {name=l208 lab=vdd}
C {asap7/pfet.sym} 600 950 0 0 {name=NPJ1 model=pmos_slvt L=40n nfin=1024}
C {lab_pin.sym} 620 920 0 0 {name=l209 lab=tail}
C {lab_pin.sym} 580 950 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 620 980 0 0 {name=l211 lab=vpb}
C {lab_pin.sym} 620 950 0 0 {name=l212 lab=vdd}
C {asap7/nfet.sym} 0 1100 0 0 {name=NNL1 model=nmos_lvt L=40n nfin=256}
C {lab_pin.sym} 20 1070 0 0 {name=l213 lab=oa}
C {lab_pin.sym} -20 1100 0 0 {name=l214 lab=oa}
C {lab_pin.sym} 20 1130 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l216 lab=vss}
C {asap7/nfet.sym} 600 1100 0 0 {name=NNM1 model=nmos_lvt L=40n nfin=256}
C {lab_pin.sym} 620 1070 0 0 {name=l217 lab=vpb}
C {lab_pin.sym} 580 1100 0 0 {name=l218 lab=oa}
C {lab_pin.sym} 620 1130 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l220 lab=vss}
T {OTA holds the replica node at nbias, an NMOS threshold above vss. slvt input pair nfin=1024, so the tail sits low enough to keep its own drain-source headroom at the slow, cold, low supply crossing. Tail nfin=384 on RT, mirror nfin=256. One instance each is enough, because a 15 mV shift of any of them moves the ring by under 0.5 %} 0 720 0 0 0.2 0.2 {}
C {asap7/capa.sym} 1200 950 0 0 {name=C1 value="\{8.3p*cscale\}"}
C {lab_pin.sym} 1200 920 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1200 980 0 0 {name=l282 lab=vpb}
T {vpb decoupled to vdd, dominant pole of the replica loop. C1 and C3 also carry 31 times the ring's gate load on vpb, split as its gate-source and gate-drain parts, so vpb follows supply ripple as it did at 1/32 of the current} 1200 880 0 0 0.2 0.2 {}
C {asap7/capa.sym} 1400 950 0 0 {name=C3 value="\{1.23p*cscale\}"}
C {lab_pin.sym} 1400 920 0 0 {name=l283 lab=vpb}
C {lab_pin.sym} 1400 980 0 0 {name=l284 lab=vss}
C {asap7/capa.sym} 1600 -350 0 0 {name=C4 value="\{4.7f*cscale\}"}
C {lab_pin.sym} 1600 -380 0 0 {name=l285 lab=pbias}
C {lab_pin.sym} 1600 -320 0 0 {name=l286 lab=vss}
C {asap7/capa.sym} 1200 -50 0 0 {name=C5 value="\{4.7f*cscale\}"}
C {lab_pin.sym} 1200 -80 0 0 {name=l287 lab=pc}
C {lab_pin.sym} 1200 -20 0 0 {name=l288 lab=vss}
T {C4 and C5 keep the lag of pbias and pc behind supply ripple that their 0.15 fF of wiring gave at 1/32 of the current. The ring's cancellation at 100 MHz counts on that lag} 1200 -150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 -600 0 0 {name=NPU1 model=pmos_lvt L=40n nfin=8}
C {lab_pin.sym} 1820 -630 0 0 {name=l289 lab=su}
C {lab_pin.sym} 1780 -600 0 0 {name=l290 lab=pbias}
C {lab_pin.sym} 1820 -570 0 0 {name=l291 lab=ta}
C {lab_pin.sym} 1820 -600 0 0 {name=l292 lab=vdd}
C {asap7/pfet.sym} 1800 -450 0 0 {name=NPK1 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 1820 -480 0 0 {name=l293 lab=ta}
C {lab_pin.sym} 1780 -450 0 0 {name=l294 lab=x}
C {lab_pin.sym} 1820 -420 0 0 {name=l295 lab=ob}
C {lab_pin.sym} 1820 -450 0 0 {name=l296 lab=vdd}
C {asap7/nfet.sym} 1800 -300 0 0 {name=NNK1 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 1820 -330 0 0 {name=l297 lab=ob}
C {lab_pin.sym} 1780 -300 0 0 {name=l298 lab=ob}
C {lab_pin.sym} 1820 -270 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1820 -300 0 0 {name=l300 lab=vss}
C {asap7/pfet.sym} 2400 -450 0 0 {name=NPL1 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 2420 -480 0 0 {name=l301 lab=ta}
C {lab_pin.sym} 2380 -450 0 0 {name=l302 lab=nbias}
C {lab_pin.sym} 2420 -420 0 0 {name=l303 lab=pbias}
C {lab_pin.sym} 2420 -450 0 0 {name=l304 lab=vdd}
C {asap7/nfet.sym} 2400 -300 0 0 {name=NNN1 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2420 -330 0 0 {name=l305 lab=pbias}
C {lab_pin.sym} 2380 -300 0 0 {name=l306 lab=ob}
C {lab_pin.sym} 2420 -270 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 2420 -300 0 0 {name=l308 lab=vss}
C {asap7/pfet.sym} 1920 -600 0 0 {name=NPU2 model=pmos_lvt L=40n nfin=8}
C {lab_pin.sym} 1940 -630 0 0 {name=l309 lab=su}
C {lab_pin.sym} 1900 -600 0 0 {name=l310 lab=pbias}
C {lab_pin.sym} 1940 -570 0 0 {name=l311 lab=ta}
C {lab_pin.sym} 1940 -600 0 0 {name=l312 lab=vdd}
C {asap7/pfet.sym} 1920 -450 0 0 {name=NPK2 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 1940 -480 0 0 {name=l313 lab=ta}
C {lab_pin.sym} 1900 -450 0 0 {name=l314 lab=x}
C {lab_pin.sym} 1940 -420 0 0 {name=l315 lab=ob}
C {lab_pin.sym} 1940 -450 0 0 {name=l316 lab=vdd}
C {asap7/nfet.sym} 1920 -300 0 0 {name=NNK2 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 1940 -330 0 0 {name=l317 lab=ob}
C {lab_pin.sym} 1900 -300 0 0 {name=l318 lab=ob}
C {lab_pin.sym} 1940 -270 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1940 -300 0 0 {name=l320 lab=vss}
C {asap7/pfet.sym} 2520 -450 0 0 {name=NPL2 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 2540 -480 0 0 {name=l321 lab=ta}
C {lab_pin.sym} 2500 -450 0 0 {name=l322 lab=nbias}
C {lab_pin.sym} 2540 -420 0 0 {name=l323 lab=pbias}
C {lab_pin.sym} 2540 -450 0 0 {name=l324 lab=vdd}
C {asap7/nfet.sym} 2520 -300 0 0 {name=NNN2 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2540 -330 0 0 {name=l325 lab=pbias}
C {lab_pin.sym} 2500 -300 0 0 {name=l326 lab=ob}
C {lab_pin.sym} 2540 -270 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2540 -300 0 0 {name=l328 lab=vss}
C {asap7/pfet.sym} 2040 -600 0 0 {name=NPU3 model=pmos_lvt L=40n nfin=8}
C {lab_pin.sym} 2060 -630 0 0 {name=l329 lab=su}
C {lab_pin.sym} 2020 -600 0 0 {name=l330 lab=pbias}
C {lab_pin.sym} 2060 -570 0 0 {name=l331 lab=ta}
C {lab_pin.sym} 2060 -600 0 0 {name=l332 lab=vdd}
C {asap7/pfet.sym} 2040 -450 0 0 {name=NPK3 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 2060 -480 0 0 {name=l333 lab=ta}
C {lab_pin.sym} 2020 -450 0 0 {name=l334 lab=x}
C {lab_pin.sym} 2060 -420 0 0 {name=l335 lab=ob}
C {lab_pin.sym} 2060 -450 0 0 {name=l336 lab=vdd}
C {asap7/nfet.sym} 2040 -300 0 0 {name=NNK3 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2060 -330 0 0 {name=l337 lab=ob}
C {lab_pin.sym} 2020 -300 0 0 {name=l338 lab=ob}
C {lab_pin.sym} 2060 -270 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2060 -300 0 0 {name=l340 lab=vss}
C {asap7/pfet.sym} 2640 -450 0 0 {name=NPL3 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 2660 -480 0 0 {name=l341 lab=ta}
C {lab_pin.sym} 2620 -450 0 0 {name=l342 lab=nbias}
C {lab_pin.sym} 2660 -420 0 0 {name=l343 lab=pbias}
C {lab_pin.sym} 2660 -450 0 0 {name=l344 lab=vdd}
C {asap7/nfet.sym} 2640 -300 0 0 {name=NNN3 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2660 -330 0 0 {name=l345 lab=pbias}
C {lab_pin.sym} 2620 -300 0 0 {name=l346 lab=ob}
C {lab_pin.sym} 2660 -270 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 2660 -300 0 0 {name=l348 lab=vss}
C {asap7/pfet.sym} 2160 -600 0 0 {name=NPU4 model=pmos_lvt L=40n nfin=8}
C {lab_pin.sym} 2180 -630 0 0 {name=l349 lab=su}
C {lab_pin.sym} 2140 -600 0 0 {name=l350 lab=pbias}
C {lab_pin.sym} 2180 -570 0 0 {name=l351 lab=ta}
C {lab_pin.sym} 2180 -600 0 0 {name=l352 lab=vdd}
C {asap7/pfet.sym} 2160 -450 0 0 {name=NPK4 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 2180 -480 0 0 {name=l353 lab=ta}
C {lab_pin.sym} 2140 -450 0 0 {name=l354 lab=x}
C {lab_pin.sym} 2180 -420 0 0 {name=l355 lab=ob}
C {lab_pin.sym} 2180 -450 0 0 {name=l356 lab=vdd}
C {asap7/nfet.sym} 2160 -300 0 0 {name=NNK4 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2180 -330 0 0 {name=l357 lab=ob}
C {lab_pin.sym} 2140 -300 0 0 {name=l358 lab=ob}
C {lab_pin.sym} 2180 -270 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 2180 -300 0 0 {name=l360 lab=vss}
C {asap7/pfet.sym} 2760 -450 0 0 {name=NPL4 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 2780 -480 0 0 {name=l361 lab=ta}
C {lab_pin.sym} 2740 -450 0 0 {name=l362 lab=nbias}
C {lab_pin.sym} 2780 -420 0 0 {name=l363 lab=pbias}
C {lab_pin.sym} 2780 -450 0 0 {name=l364 lab=vdd}
C {asap7/nfet.sym} 2760 -300 0 0 {name=NNN4 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2780 -330 0 0 {name=l365 lab=pbias}
C {lab_pin.sym} 2740 -300 0 0 {name=l366 lab=ob}
C {lab_pin.sym} 2780 -270 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2780 -300 0 0 {name=l368 lab=vss}
T {amplifier that holds x at nbias and drives pbias. Its offset enters the reference current as dV over 0.31 V, so every group has 8 instances: tail 8 x nfin=8 on RU, half a reference branch current, slvt pair 8 x nfin=24 for the same headroom as the replica OTA at its common mode, mirror 8 x nfin=6} 1800 -720 0 0 0.2 0.2 {}
C {asap7/res.sym} 1400 100 0 0 {name=R7 value="\{1.3k*rscale\}"}
C {lab_pin.sym} 1400 70 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1400 130 0 0 {name=l370 lab=vnb}
T {R7 from vdd into the master, about a seventh of its current at vctrl 0.45 V. It sets a supply term that does not move with temperature against the strongly starved ring's own negative one} 1400 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 -450 0 0 {name=NNA5 model=nmos_lvt L=40n nfin=16}
C {lab_pin.sym} 620 -480 0 0 {name=l2001 lab=nbias}
C {lab_pin.sym} 580 -450 0 0 {name=l2002 lab=nbias}
C {lab_pin.sym} 620 -420 0 0 {name=l2003 lab=vss}
C {lab_pin.sym} 620 -450 0 0 {name=l2004 lab=vss}
C {asap7/nfet.sym} 720 -450 0 0 {name=NNA6 model=nmos_lvt L=40n nfin=16}
C {lab_pin.sym} 740 -480 0 0 {name=l2005 lab=nbias}
C {lab_pin.sym} 700 -450 0 0 {name=l2006 lab=nbias}
C {lab_pin.sym} 740 -420 0 0 {name=l2007 lab=vss}
C {lab_pin.sym} 740 -450 0 0 {name=l2008 lab=vss}
C {asap7/nfet.sym} 840 -450 0 0 {name=NNA7 model=nmos_lvt L=40n nfin=16}
C {lab_pin.sym} 860 -480 0 0 {name=l2009 lab=nbias}
C {lab_pin.sym} 820 -450 0 0 {name=l2010 lab=nbias}
C {lab_pin.sym} 860 -420 0 0 {name=l2011 lab=vss}
C {lab_pin.sym} 860 -450 0 0 {name=l2012 lab=vss}
C {asap7/nfet.sym} 960 -450 0 0 {name=NNA8 model=nmos_lvt L=40n nfin=16}
C {lab_pin.sym} 980 -480 0 0 {name=l2013 lab=nbias}
C {lab_pin.sym} 940 -450 0 0 {name=l2014 lab=nbias}
C {lab_pin.sym} 980 -420 0 0 {name=l2015 lab=vss}
C {lab_pin.sym} 980 -450 0 0 {name=l2016 lab=vss}
C {asap7/nfet.sym} 2400 100 0 0 {name=NND5 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2420 70 0 0 {name=l2017 lab=vnb}
C {lab_pin.sym} 2380 100 0 0 {name=l2018 lab=vnb}
C {lab_pin.sym} 2420 130 0 0 {name=l2019 lab=vss}
C {lab_pin.sym} 2420 100 0 0 {name=l2020 lab=vss}
C {asap7/nfet.sym} 2520 100 0 0 {name=NND6 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2540 70 0 0 {name=l2021 lab=vnb}
C {lab_pin.sym} 2500 100 0 0 {name=l2022 lab=vnb}
C {lab_pin.sym} 2540 130 0 0 {name=l2023 lab=vss}
C {lab_pin.sym} 2540 100 0 0 {name=l2024 lab=vss}
C {asap7/nfet.sym} 2640 100 0 0 {name=NND7 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2660 70 0 0 {name=l2025 lab=vnb}
C {lab_pin.sym} 2620 100 0 0 {name=l2026 lab=vnb}
C {lab_pin.sym} 2660 130 0 0 {name=l2027 lab=vss}
C {lab_pin.sym} 2660 100 0 0 {name=l2028 lab=vss}
C {asap7/nfet.sym} 2760 100 0 0 {name=NND8 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2780 70 0 0 {name=l2029 lab=vnb}
C {lab_pin.sym} 2740 100 0 0 {name=l2030 lab=vnb}
C {lab_pin.sym} 2780 130 0 0 {name=l2031 lab=vss}
C {lab_pin.sym} 2780 100 0 0 {name=l2032 lab=vss}
C {asap7/pfet.sym} 2400 300 0 0 {name=NPR5 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 2420 270 0 0 {name=l2033 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l2034 lab=vpb}
C {lab_pin.sym} 2420 330 0 0 {name=l2035 lab=rtop}
C {lab_pin.sym} 2420 300 0 0 {name=l2036 lab=vdd}
C {asap7/pfet.sym} 2520 300 0 0 {name=NPR6 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 2540 270 0 0 {name=l2037 lab=vdd}
C {lab_pin.sym} 2500 300 0 0 {name=l2038 lab=vpb}
C {lab_pin.sym} 2540 330 0 0 {name=l2039 lab=rtop}
C {lab_pin.sym} 2540 300 0 0 {name=l2040 lab=vdd}
C {asap7/pfet.sym} 2640 300 0 0 {name=NPR7 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 2660 270 0 0 {name=l2041 lab=vdd}
C {lab_pin.sym} 2620 300 0 0 {name=l2042 lab=vpb}
C {lab_pin.sym} 2660 330 0 0 {name=l2043 lab=rtop}
C {lab_pin.sym} 2660 300 0 0 {name=l2044 lab=vdd}
C {asap7/pfet.sym} 2760 300 0 0 {name=NPR8 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 2780 270 0 0 {name=l2045 lab=vdd}
C {lab_pin.sym} 2740 300 0 0 {name=l2046 lab=vpb}
C {lab_pin.sym} 2780 330 0 0 {name=l2047 lab=rtop}
C {lab_pin.sym} 2780 300 0 0 {name=l2048 lab=vdd}
C {asap7/nfet.sym} 2400 600 0 0 {name=NNR5 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 2420 570 0 0 {name=l2049 lab=rbot}
C {lab_pin.sym} 2380 600 0 0 {name=l2050 lab=vnb}
C {lab_pin.sym} 2420 630 0 0 {name=l2051 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l2052 lab=vss}
C {asap7/nfet.sym} 2520 600 0 0 {name=NNR6 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 2540 570 0 0 {name=l2053 lab=rbot}
C {lab_pin.sym} 2500 600 0 0 {name=l2054 lab=vnb}
C {lab_pin.sym} 2540 630 0 0 {name=l2055 lab=vss}
C {lab_pin.sym} 2540 600 0 0 {name=l2056 lab=vss}
C {asap7/nfet.sym} 2640 600 0 0 {name=NNR7 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 2660 570 0 0 {name=l2057 lab=rbot}
C {lab_pin.sym} 2620 600 0 0 {name=l2058 lab=vnb}
C {lab_pin.sym} 2660 630 0 0 {name=l2059 lab=vss}
C {lab_pin.sym} 2660 600 0 0 {name=l2060 lab=vss}
C {asap7/nfet.sym} 2760 600 0 0 {name=NNR8 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 2780 570 0 0 {name=l2061 lab=rbot}
C {lab_pin.sym} 2740 600 0 0 {name=l2062 lab=vnb}
C {lab_pin.sym} 2780 630 0 0 {name=l2063 lab=vss}
C {lab_pin.sym} 2780 600 0 0 {name=l2064 lab=vss}
C {asap7/res.sym} 3000 -600 0 0 {name=RA value="\{400*rscale\}"}
C {lab_pin.sym} 3000 -630 0 0 {name=l2065 lab=vdd}
C {lab_pin.sym} 3000 -570 0 0 {name=l2066 lab=sa}
C {asap7/res.sym} 3200 -600 0 0 {name=RB value="\{400*rscale\}"}
C {lab_pin.sym} 3200 -630 0 0 {name=l2067 lab=vdd}
C {lab_pin.sym} 3200 -570 0 0 {name=l2068 lab=sb}
C {asap7/res.sym} 3000 -200 0 0 {name=RC value="\{142*rscale\}"}
C {lab_pin.sym} 3000 -230 0 0 {name=l2069 lab=vdd}
C {lab_pin.sym} 3000 -170 0 0 {name=l2070 lab=sc}
C {asap7/res.sym} 3200 -200 0 0 {name=RD value="\{167*rscale\}"}
C {lab_pin.sym} 3200 -230 0 0 {name=l2071 lab=vdd}
C {lab_pin.sym} 3200 -170 0 0 {name=l2072 lab=sd}
C {asap7/res.sym} 3400 -200 0 0 {name=RE value="\{167*rscale\}"}
C {lab_pin.sym} 3400 -230 0 0 {name=l2073 lab=vdd}
C {lab_pin.sym} 3400 -170 0 0 {name=l2074 lab=se}
C {asap7/res.sym} 3000 800 0 0 {name=RT value="\{133*rscale\}"}
C {lab_pin.sym} 3000 770 0 0 {name=l2075 lab=vdd}
C {lab_pin.sym} 3000 830 0 0 {name=l2076 lab=st}
C {asap7/res.sym} 3400 -600 0 0 {name=RU value="\{800*rscale\}"}
C {lab_pin.sym} 3400 -630 0 0 {name=l2077 lab=vdd}
C {lab_pin.sym} 3400 -570 0 0 {name=l2078 lab=su}
C {asap7/nfet.sym} 2400 -50 0 0 {name=NND9 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2420 -80 0 0 {name=l2001 lab=vnb}
C {lab_pin.sym} 2380 -50 0 0 {name=l2002 lab=vnb}
C {lab_pin.sym} 2420 -20 0 0 {name=l2003 lab=vss}
C {lab_pin.sym} 2420 -50 0 0 {name=l2004 lab=vss}
C {asap7/nfet.sym} 2520 -50 0 0 {name=NND10 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2540 -80 0 0 {name=l2005 lab=vnb}
C {lab_pin.sym} 2500 -50 0 0 {name=l2006 lab=vnb}
C {lab_pin.sym} 2540 -20 0 0 {name=l2007 lab=vss}
C {lab_pin.sym} 2540 -50 0 0 {name=l2008 lab=vss}
C {asap7/nfet.sym} 2640 -50 0 0 {name=NND11 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2660 -80 0 0 {name=l2009 lab=vnb}
C {lab_pin.sym} 2620 -50 0 0 {name=l2010 lab=vnb}
C {lab_pin.sym} 2660 -20 0 0 {name=l2011 lab=vss}
C {lab_pin.sym} 2660 -50 0 0 {name=l2012 lab=vss}
C {asap7/nfet.sym} 2760 -50 0 0 {name=NND12 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2780 -80 0 0 {name=l2013 lab=vnb}
C {lab_pin.sym} 2740 -50 0 0 {name=l2014 lab=vnb}
C {lab_pin.sym} 2780 -20 0 0 {name=l2015 lab=vss}
C {lab_pin.sym} 2780 -50 0 0 {name=l2016 lab=vss}
C {asap7/nfet.sym} 2880 -50 0 0 {name=NND13 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 2900 -80 0 0 {name=l2017 lab=vnb}
C {lab_pin.sym} 2860 -50 0 0 {name=l2018 lab=vnb}
C {lab_pin.sym} 2900 -20 0 0 {name=l2019 lab=vss}
C {lab_pin.sym} 2900 -50 0 0 {name=l2020 lab=vss}
C {asap7/nfet.sym} 3000 -50 0 0 {name=NND14 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3020 -80 0 0 {name=l2021 lab=vnb}
C {lab_pin.sym} 2980 -50 0 0 {name=l2022 lab=vnb}
C {lab_pin.sym} 3020 -20 0 0 {name=l2023 lab=vss}
C {lab_pin.sym} 3020 -50 0 0 {name=l2024 lab=vss}
C {asap7/nfet.sym} 3120 -50 0 0 {name=NND15 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3140 -80 0 0 {name=l2025 lab=vnb}
C {lab_pin.sym} 3100 -50 0 0 {name=l2026 lab=vnb}
C {lab_pin.sym} 3140 -20 0 0 {name=l2027 lab=vss}
C {lab_pin.sym} 3140 -50 0 0 {name=l2028 lab=vss}
C {asap7/nfet.sym} 3240 -50 0 0 {name=NND16 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3260 -80 0 0 {name=l2029 lab=vnb}
C {lab_pin.sym} 3220 -50 0 0 {name=l2030 lab=vnb}
C {lab_pin.sym} 3260 -20 0 0 {name=l2031 lab=vss}
C {lab_pin.sym} 3260 -50 0 0 {name=l2032 lab=vss}
C {asap7/pfet.sym} 3600 -600 0 0 {name=NPB5 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 3620 -630 0 0 {name=l2001 lab=sb}
C {lab_pin.sym} 3580 -600 0 0 {name=l2002 lab=pbias}
C {lab_pin.sym} 3620 -570 0 0 {name=l2003 lab=x}
C {lab_pin.sym} 3620 -600 0 0 {name=l2004 lab=vdd}
C {asap7/pfet.sym} 3720 -600 0 0 {name=NPB6 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 3740 -630 0 0 {name=l2005 lab=sb}
C {lab_pin.sym} 3700 -600 0 0 {name=l2006 lab=pbias}
C {lab_pin.sym} 3740 -570 0 0 {name=l2007 lab=x}
C {lab_pin.sym} 3740 -600 0 0 {name=l2008 lab=vdd}
C {asap7/pfet.sym} 3840 -600 0 0 {name=NPB7 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 3860 -630 0 0 {name=l2009 lab=sb}
C {lab_pin.sym} 3820 -600 0 0 {name=l2010 lab=pbias}
C {lab_pin.sym} 3860 -570 0 0 {name=l2011 lab=x}
C {lab_pin.sym} 3860 -600 0 0 {name=l2012 lab=vdd}
C {asap7/pfet.sym} 3960 -600 0 0 {name=NPB8 model=pmos_lvt L=40n nfin=16}
C {lab_pin.sym} 3980 -630 0 0 {name=l2013 lab=sb}
C {lab_pin.sym} 3940 -600 0 0 {name=l2014 lab=pbias}
C {lab_pin.sym} 3980 -570 0 0 {name=l2015 lab=x}
C {lab_pin.sym} 3980 -600 0 0 {name=l2016 lab=vdd}
C {asap7/pfet.sym} 3600 -200 0 0 {name=NPC5 model=pmos_lvt L=40n nfin=45}
C {lab_pin.sym} 3620 -230 0 0 {name=l2017 lab=sc}
C {lab_pin.sym} 3580 -200 0 0 {name=l2018 lab=pbias}
C {lab_pin.sym} 3620 -170 0 0 {name=l2019 lab=vnb}
C {lab_pin.sym} 3620 -200 0 0 {name=l2020 lab=vdd}
C {asap7/pfet.sym} 3720 -200 0 0 {name=NPC6 model=pmos_lvt L=40n nfin=45}
C {lab_pin.sym} 3740 -230 0 0 {name=l2021 lab=sc}
C {lab_pin.sym} 3700 -200 0 0 {name=l2022 lab=pbias}
C {lab_pin.sym} 3740 -170 0 0 {name=l2023 lab=vnb}
C {lab_pin.sym} 3740 -200 0 0 {name=l2024 lab=vdd}
C {asap7/pfet.sym} 3840 -200 0 0 {name=NPC7 model=pmos_lvt L=40n nfin=45}
C {lab_pin.sym} 3860 -230 0 0 {name=l2025 lab=sc}
C {lab_pin.sym} 3820 -200 0 0 {name=l2026 lab=pbias}
C {lab_pin.sym} 3860 -170 0 0 {name=l2027 lab=vnb}
C {lab_pin.sym} 3860 -200 0 0 {name=l2028 lab=vdd}
C {asap7/pfet.sym} 3960 -200 0 0 {name=NPC8 model=pmos_lvt L=40n nfin=45}
C {lab_pin.sym} 3980 -230 0 0 {name=l2029 lab=sc}
C {lab_pin.sym} 3940 -200 0 0 {name=l2030 lab=pbias}
C {lab_pin.sym} 3980 -170 0 0 {name=l2031 lab=vnb}
C {lab_pin.sym} 3980 -200 0 0 {name=l2032 lab=vdd}
C {asap7/nfet.sym} 3600 100 0 0 {name=NND17 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3620 70 0 0 {name=l2033 lab=vnb}
C {lab_pin.sym} 3580 100 0 0 {name=l2034 lab=vnb}
C {lab_pin.sym} 3620 130 0 0 {name=l2035 lab=vss}
C {lab_pin.sym} 3620 100 0 0 {name=l2036 lab=vss}
C {asap7/nfet.sym} 3720 100 0 0 {name=NND18 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3740 70 0 0 {name=l2037 lab=vnb}
C {lab_pin.sym} 3700 100 0 0 {name=l2038 lab=vnb}
C {lab_pin.sym} 3740 130 0 0 {name=l2039 lab=vss}
C {lab_pin.sym} 3740 100 0 0 {name=l2040 lab=vss}
C {asap7/nfet.sym} 3840 100 0 0 {name=NND19 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3860 70 0 0 {name=l2041 lab=vnb}
C {lab_pin.sym} 3820 100 0 0 {name=l2042 lab=vnb}
C {lab_pin.sym} 3860 130 0 0 {name=l2043 lab=vss}
C {lab_pin.sym} 3860 100 0 0 {name=l2044 lab=vss}
C {asap7/nfet.sym} 3960 100 0 0 {name=NND20 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3980 70 0 0 {name=l2045 lab=vnb}
C {lab_pin.sym} 3940 100 0 0 {name=l2046 lab=vnb}
C {lab_pin.sym} 3980 130 0 0 {name=l2047 lab=vss}
C {lab_pin.sym} 3980 100 0 0 {name=l2048 lab=vss}
C {asap7/nfet.sym} 4080 100 0 0 {name=NND21 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4100 70 0 0 {name=l2049 lab=vnb}
C {lab_pin.sym} 4060 100 0 0 {name=l2050 lab=vnb}
C {lab_pin.sym} 4100 130 0 0 {name=l2051 lab=vss}
C {lab_pin.sym} 4100 100 0 0 {name=l2052 lab=vss}
C {asap7/nfet.sym} 4200 100 0 0 {name=NND22 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4220 70 0 0 {name=l2053 lab=vnb}
C {lab_pin.sym} 4180 100 0 0 {name=l2054 lab=vnb}
C {lab_pin.sym} 4220 130 0 0 {name=l2055 lab=vss}
C {lab_pin.sym} 4220 100 0 0 {name=l2056 lab=vss}
C {asap7/nfet.sym} 4320 100 0 0 {name=NND23 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4340 70 0 0 {name=l2057 lab=vnb}
C {lab_pin.sym} 4300 100 0 0 {name=l2058 lab=vnb}
C {lab_pin.sym} 4340 130 0 0 {name=l2059 lab=vss}
C {lab_pin.sym} 4340 100 0 0 {name=l2060 lab=vss}
C {asap7/nfet.sym} 4440 100 0 0 {name=NND24 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4460 70 0 0 {name=l2061 lab=vnb}
C {lab_pin.sym} 4420 100 0 0 {name=l2062 lab=vnb}
C {lab_pin.sym} 4460 130 0 0 {name=l2063 lab=vss}
C {lab_pin.sym} 4460 100 0 0 {name=l2064 lab=vss}
C {asap7/nfet.sym} 4560 100 0 0 {name=NND25 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4580 70 0 0 {name=l2065 lab=vnb}
C {lab_pin.sym} 4540 100 0 0 {name=l2066 lab=vnb}
C {lab_pin.sym} 4580 130 0 0 {name=l2067 lab=vss}
C {lab_pin.sym} 4580 100 0 0 {name=l2068 lab=vss}
C {asap7/nfet.sym} 4680 100 0 0 {name=NND26 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4700 70 0 0 {name=l2069 lab=vnb}
C {lab_pin.sym} 4660 100 0 0 {name=l2070 lab=vnb}
C {lab_pin.sym} 4700 130 0 0 {name=l2071 lab=vss}
C {lab_pin.sym} 4700 100 0 0 {name=l2072 lab=vss}
C {asap7/nfet.sym} 4800 100 0 0 {name=NND27 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4820 70 0 0 {name=l2073 lab=vnb}
C {lab_pin.sym} 4780 100 0 0 {name=l2074 lab=vnb}
C {lab_pin.sym} 4820 130 0 0 {name=l2075 lab=vss}
C {lab_pin.sym} 4820 100 0 0 {name=l2076 lab=vss}
C {asap7/nfet.sym} 4920 100 0 0 {name=NND28 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4940 70 0 0 {name=l2077 lab=vnb}
C {lab_pin.sym} 4900 100 0 0 {name=l2078 lab=vnb}
C {lab_pin.sym} 4940 130 0 0 {name=l2079 lab=vss}
C {lab_pin.sym} 4940 100 0 0 {name=l2080 lab=vss}
C {asap7/nfet.sym} 5040 100 0 0 {name=NND29 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 5060 70 0 0 {name=l2081 lab=vnb}
C {lab_pin.sym} 5020 100 0 0 {name=l2082 lab=vnb}
C {lab_pin.sym} 5060 130 0 0 {name=l2083 lab=vss}
C {lab_pin.sym} 5060 100 0 0 {name=l2084 lab=vss}
C {asap7/nfet.sym} 5160 100 0 0 {name=NND30 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 5180 70 0 0 {name=l2085 lab=vnb}
C {lab_pin.sym} 5140 100 0 0 {name=l2086 lab=vnb}
C {lab_pin.sym} 5180 130 0 0 {name=l2087 lab=vss}
C {lab_pin.sym} 5180 100 0 0 {name=l2088 lab=vss}
C {asap7/nfet.sym} 5280 100 0 0 {name=NND31 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 5300 70 0 0 {name=l2089 lab=vnb}
C {lab_pin.sym} 5260 100 0 0 {name=l2090 lab=vnb}
C {lab_pin.sym} 5300 130 0 0 {name=l2091 lab=vss}
C {lab_pin.sym} 5300 100 0 0 {name=l2092 lab=vss}
C {asap7/nfet.sym} 5400 100 0 0 {name=NND32 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 5420 70 0 0 {name=l2093 lab=vnb}
C {lab_pin.sym} 5380 100 0 0 {name=l2094 lab=vnb}
C {lab_pin.sym} 5420 130 0 0 {name=l2095 lab=vss}
C {lab_pin.sym} 5420 100 0 0 {name=l2096 lab=vss}
C {asap7/pfet.sym} 3600 300 0 0 {name=NPR9 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 3620 270 0 0 {name=l2097 lab=vdd}
C {lab_pin.sym} 3580 300 0 0 {name=l2098 lab=vpb}
C {lab_pin.sym} 3620 330 0 0 {name=l2099 lab=rtop}
C {lab_pin.sym} 3620 300 0 0 {name=l2100 lab=vdd}
C {asap7/pfet.sym} 3720 300 0 0 {name=NPR10 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 3740 270 0 0 {name=l2101 lab=vdd}
C {lab_pin.sym} 3700 300 0 0 {name=l2102 lab=vpb}
C {lab_pin.sym} 3740 330 0 0 {name=l2103 lab=rtop}
C {lab_pin.sym} 3740 300 0 0 {name=l2104 lab=vdd}
C {asap7/pfet.sym} 3840 300 0 0 {name=NPR11 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 3860 270 0 0 {name=l2105 lab=vdd}
C {lab_pin.sym} 3820 300 0 0 {name=l2106 lab=vpb}
C {lab_pin.sym} 3860 330 0 0 {name=l2107 lab=rtop}
C {lab_pin.sym} 3860 300 0 0 {name=l2108 lab=vdd}
C {asap7/pfet.sym} 3960 300 0 0 {name=NPR12 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 3980 270 0 0 {name=l2109 lab=vdd}
C {lab_pin.sym} 3940 300 0 0 {name=l2110 lab=vpb}
C {lab_pin.sym} 3980 330 0 0 {name=l2111 lab=rtop}
C {lab_pin.sym} 3980 300 0 0 {name=l2112 lab=vdd}
C {asap7/pfet.sym} 4080 300 0 0 {name=NPR13 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 4100 270 0 0 {name=l2113 lab=vdd}
C {lab_pin.sym} 4060 300 0 0 {name=l2114 lab=vpb}
C {lab_pin.sym} 4100 330 0 0 {name=l2115 lab=rtop}
C {lab_pin.sym} 4100 300 0 0 {name=l2116 lab=vdd}
C {asap7/pfet.sym} 4200 300 0 0 {name=NPR14 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 4220 270 0 0 {name=l2117 lab=vdd}
C {lab_pin.sym} 4180 300 0 0 {name=l2118 lab=vpb}
C {lab_pin.sym} 4220 330 0 0 {name=l2119 lab=rtop}
C {lab_pin.sym} 4220 300 0 0 {name=l2120 lab=vdd}
C {asap7/pfet.sym} 4320 300 0 0 {name=NPR15 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 4340 270 0 0 {name=l2121 lab=vdd}
C {lab_pin.sym} 4300 300 0 0 {name=l2122 lab=vpb}
C {lab_pin.sym} 4340 330 0 0 {name=l2123 lab=rtop}
C {lab_pin.sym} 4340 300 0 0 {name=l2124 lab=vdd}
C {asap7/pfet.sym} 4440 300 0 0 {name=NPR16 model=pmos_lvt L=40n nfin=9}
C {lab_pin.sym} 4460 270 0 0 {name=l2125 lab=vdd}
C {lab_pin.sym} 4420 300 0 0 {name=l2126 lab=vpb}
C {lab_pin.sym} 4460 330 0 0 {name=l2127 lab=rtop}
C {lab_pin.sym} 4460 300 0 0 {name=l2128 lab=vdd}
C {asap7/nfet.sym} 3600 600 0 0 {name=NNR9 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 3620 570 0 0 {name=l2129 lab=rbot}
C {lab_pin.sym} 3580 600 0 0 {name=l2130 lab=vnb}
C {lab_pin.sym} 3620 630 0 0 {name=l2131 lab=vss}
C {lab_pin.sym} 3620 600 0 0 {name=l2132 lab=vss}
C {asap7/nfet.sym} 3720 600 0 0 {name=NNR10 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 3740 570 0 0 {name=l2133 lab=rbot}
C {lab_pin.sym} 3700 600 0 0 {name=l2134 lab=vnb}
C {lab_pin.sym} 3740 630 0 0 {name=l2135 lab=vss}
C {lab_pin.sym} 3740 600 0 0 {name=l2136 lab=vss}
C {asap7/nfet.sym} 3840 600 0 0 {name=NNR11 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 3860 570 0 0 {name=l2137 lab=rbot}
C {lab_pin.sym} 3820 600 0 0 {name=l2138 lab=vnb}
C {lab_pin.sym} 3860 630 0 0 {name=l2139 lab=vss}
C {lab_pin.sym} 3860 600 0 0 {name=l2140 lab=vss}
C {asap7/nfet.sym} 3960 600 0 0 {name=NNR12 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 3980 570 0 0 {name=l2141 lab=rbot}
C {lab_pin.sym} 3940 600 0 0 {name=l2142 lab=vnb}
C {lab_pin.sym} 3980 630 0 0 {name=l2143 lab=vss}
C {lab_pin.sym} 3980 600 0 0 {name=l2144 lab=vss}
C {asap7/nfet.sym} 4080 600 0 0 {name=NNR13 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 4100 570 0 0 {name=l2145 lab=rbot}
C {lab_pin.sym} 4060 600 0 0 {name=l2146 lab=vnb}
C {lab_pin.sym} 4100 630 0 0 {name=l2147 lab=vss}
C {lab_pin.sym} 4100 600 0 0 {name=l2148 lab=vss}
C {asap7/nfet.sym} 4200 600 0 0 {name=NNR14 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 4220 570 0 0 {name=l2149 lab=rbot}
C {lab_pin.sym} 4180 600 0 0 {name=l2150 lab=vnb}
C {lab_pin.sym} 4220 630 0 0 {name=l2151 lab=vss}
C {lab_pin.sym} 4220 600 0 0 {name=l2152 lab=vss}
C {asap7/nfet.sym} 4320 600 0 0 {name=NNR15 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 4340 570 0 0 {name=l2153 lab=rbot}
C {lab_pin.sym} 4300 600 0 0 {name=l2154 lab=vnb}
C {lab_pin.sym} 4340 630 0 0 {name=l2155 lab=vss}
C {lab_pin.sym} 4340 600 0 0 {name=l2156 lab=vss}
C {asap7/nfet.sym} 4440 600 0 0 {name=NNR16 model=nmos_lvt L=40n nfin=9}
C {lab_pin.sym} 4460 570 0 0 {name=l2157 lab=rbot}
C {lab_pin.sym} 4420 600 0 0 {name=l2158 lab=vnb}
C {lab_pin.sym} 4460 630 0 0 {name=l2159 lab=vss}
C {lab_pin.sym} 4460 600 0 0 {name=l2160 lab=vss}
C {asap7/pfet.sym} 3600 -1150 0 0 {name=NPU5 model=pmos_lvt L=40n nfin=8}
C {lab_pin.sym} 3620 -1180 0 0 {name=l2001 lab=su}
C {lab_pin.sym} 3580 -1150 0 0 {name=l2002 lab=pbias}
C {lab_pin.sym} 3620 -1120 0 0 {name=l2003 lab=ta}
C {lab_pin.sym} 3620 -1150 0 0 {name=l2004 lab=vdd}
C {asap7/pfet.sym} 3720 -1150 0 0 {name=NPU6 model=pmos_lvt L=40n nfin=8}
C {lab_pin.sym} 3740 -1180 0 0 {name=l2005 lab=su}
C {lab_pin.sym} 3700 -1150 0 0 {name=l2006 lab=pbias}
C {lab_pin.sym} 3740 -1120 0 0 {name=l2007 lab=ta}
C {lab_pin.sym} 3740 -1150 0 0 {name=l2008 lab=vdd}
C {asap7/pfet.sym} 3840 -1150 0 0 {name=NPU7 model=pmos_lvt L=40n nfin=8}
C {lab_pin.sym} 3860 -1180 0 0 {name=l2009 lab=su}
C {lab_pin.sym} 3820 -1150 0 0 {name=l2010 lab=pbias}
C {lab_pin.sym} 3860 -1120 0 0 {name=l2011 lab=ta}
C {lab_pin.sym} 3860 -1150 0 0 {name=l2012 lab=vdd}
C {asap7/pfet.sym} 3960 -1150 0 0 {name=NPU8 model=pmos_lvt L=40n nfin=8}
C {lab_pin.sym} 3980 -1180 0 0 {name=l2013 lab=su}
C {lab_pin.sym} 3940 -1150 0 0 {name=l2014 lab=pbias}
C {lab_pin.sym} 3980 -1120 0 0 {name=l2015 lab=ta}
C {lab_pin.sym} 3980 -1150 0 0 {name=l2016 lab=vdd}
C {asap7/pfet.sym} 3600 -1000 0 0 {name=NPK5 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 3620 -1030 0 0 {name=l2017 lab=ta}
C {lab_pin.sym} 3580 -1000 0 0 {name=l2018 lab=x}
C {lab_pin.sym} 3620 -970 0 0 {name=l2019 lab=ob}
C {lab_pin.sym} 3620 -1000 0 0 {name=l2020 lab=vdd}
C {asap7/pfet.sym} 3720 -1000 0 0 {name=NPK6 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 3740 -1030 0 0 {name=l2021 lab=ta}
C {lab_pin.sym} 3700 -1000 0 0 {name=l2022 lab=x}
C {lab_pin.sym} 3740 -970 0 0 {name=l2023 lab=ob}
C {lab_pin.sym} 3740 -1000 0 0 {name=l2024 lab=vdd}
C {asap7/pfet.sym} 3840 -1000 0 0 {name=NPK7 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 3860 -1030 0 0 {name=l2025 lab=ta}
C {lab_pin.sym} 3820 -1000 0 0 {name=l2026 lab=x}
C {lab_pin.sym} 3860 -970 0 0 {name=l2027 lab=ob}
C {lab_pin.sym} 3860 -1000 0 0 {name=l2028 lab=vdd}
C {asap7/pfet.sym} 3960 -1000 0 0 {name=NPK8 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 3980 -1030 0 0 {name=l2029 lab=ta}
C {lab_pin.sym} 3940 -1000 0 0 {name=l2030 lab=x}
C {lab_pin.sym} 3980 -970 0 0 {name=l2031 lab=ob}
C {lab_pin.sym} 3980 -1000 0 0 {name=l2032 lab=vdd}
C {asap7/pfet.sym} 4200 -1000 0 0 {name=NPL5 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 4220 -1030 0 0 {name=l2033 lab=ta}
C {lab_pin.sym} 4180 -1000 0 0 {name=l2034 lab=nbias}
C {lab_pin.sym} 4220 -970 0 0 {name=l2035 lab=pbias}
C {lab_pin.sym} 4220 -1000 0 0 {name=l2036 lab=vdd}
C {asap7/pfet.sym} 4320 -1000 0 0 {name=NPL6 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 4340 -1030 0 0 {name=l2037 lab=ta}
C {lab_pin.sym} 4300 -1000 0 0 {name=l2038 lab=nbias}
C {lab_pin.sym} 4340 -970 0 0 {name=l2039 lab=pbias}
C {lab_pin.sym} 4340 -1000 0 0 {name=l2040 lab=vdd}
C {asap7/pfet.sym} 4440 -1000 0 0 {name=NPL7 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 4460 -1030 0 0 {name=l2041 lab=ta}
C {lab_pin.sym} 4420 -1000 0 0 {name=l2042 lab=nbias}
C {lab_pin.sym} 4460 -970 0 0 {name=l2043 lab=pbias}
C {lab_pin.sym} 4460 -1000 0 0 {name=l2044 lab=vdd}
C {asap7/pfet.sym} 4560 -1000 0 0 {name=NPL8 model=pmos_slvt L=40n nfin=24}
C {lab_pin.sym} 4580 -1030 0 0 {name=l2045 lab=ta}
C {lab_pin.sym} 4540 -1000 0 0 {name=l2046 lab=nbias}
C {lab_pin.sym} 4580 -970 0 0 {name=l2047 lab=pbias}
C {lab_pin.sym} 4580 -1000 0 0 {name=l2048 lab=vdd}
C {asap7/nfet.sym} 3600 -850 0 0 {name=NNK5 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3620 -880 0 0 {name=l2049 lab=ob}
C {lab_pin.sym} 3580 -850 0 0 {name=l2050 lab=ob}
C {lab_pin.sym} 3620 -820 0 0 {name=l2051 lab=vss}
C {lab_pin.sym} 3620 -850 0 0 {name=l2052 lab=vss}
C {asap7/nfet.sym} 3720 -850 0 0 {name=NNK6 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3740 -880 0 0 {name=l2053 lab=ob}
C {lab_pin.sym} 3700 -850 0 0 {name=l2054 lab=ob}
C {lab_pin.sym} 3740 -820 0 0 {name=l2055 lab=vss}
C {lab_pin.sym} 3740 -850 0 0 {name=l2056 lab=vss}
C {asap7/nfet.sym} 3840 -850 0 0 {name=NNK7 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3860 -880 0 0 {name=l2057 lab=ob}
C {lab_pin.sym} 3820 -850 0 0 {name=l2058 lab=ob}
C {lab_pin.sym} 3860 -820 0 0 {name=l2059 lab=vss}
C {lab_pin.sym} 3860 -850 0 0 {name=l2060 lab=vss}
C {asap7/nfet.sym} 3960 -850 0 0 {name=NNK8 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 3980 -880 0 0 {name=l2061 lab=ob}
C {lab_pin.sym} 3940 -850 0 0 {name=l2062 lab=ob}
C {lab_pin.sym} 3980 -820 0 0 {name=l2063 lab=vss}
C {lab_pin.sym} 3980 -850 0 0 {name=l2064 lab=vss}
C {asap7/nfet.sym} 4200 -850 0 0 {name=NNN5 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4220 -880 0 0 {name=l2065 lab=pbias}
C {lab_pin.sym} 4180 -850 0 0 {name=l2066 lab=ob}
C {lab_pin.sym} 4220 -820 0 0 {name=l2067 lab=vss}
C {lab_pin.sym} 4220 -850 0 0 {name=l2068 lab=vss}
C {asap7/nfet.sym} 4320 -850 0 0 {name=NNN6 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4340 -880 0 0 {name=l2069 lab=pbias}
C {lab_pin.sym} 4300 -850 0 0 {name=l2070 lab=ob}
C {lab_pin.sym} 4340 -820 0 0 {name=l2071 lab=vss}
C {lab_pin.sym} 4340 -850 0 0 {name=l2072 lab=vss}
C {asap7/nfet.sym} 4440 -850 0 0 {name=NNN7 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4460 -880 0 0 {name=l2073 lab=pbias}
C {lab_pin.sym} 4420 -850 0 0 {name=l2074 lab=ob}
C {lab_pin.sym} 4460 -820 0 0 {name=l2075 lab=vss}
C {lab_pin.sym} 4460 -850 0 0 {name=l2076 lab=vss}
C {asap7/nfet.sym} 4560 -850 0 0 {name=NNN8 model=nmos_lvt L=40n nfin=6}
C {lab_pin.sym} 4580 -880 0 0 {name=l2077 lab=pbias}
C {lab_pin.sym} 4540 -850 0 0 {name=l2078 lab=ob}
C {lab_pin.sym} 4580 -820 0 0 {name=l2079 lab=vss}
C {lab_pin.sym} 4580 -850 0 0 {name=l2080 lab=vss}
C {asap7/pfet.sym} 4200 -200 0 0 {name=NPD5 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 4220 -230 0 0 {name=l2081 lab=sd}
C {lab_pin.sym} 4180 -200 0 0 {name=l2082 lab=pc}
C {lab_pin.sym} 4220 -170 0 0 {name=l2083 lab=pc}
C {lab_pin.sym} 4220 -200 0 0 {name=l2084 lab=vdd}
C {asap7/pfet.sym} 4320 -200 0 0 {name=NPD6 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 4340 -230 0 0 {name=l2085 lab=sd}
C {lab_pin.sym} 4300 -200 0 0 {name=l2086 lab=pc}
C {lab_pin.sym} 4340 -170 0 0 {name=l2087 lab=pc}
C {lab_pin.sym} 4340 -200 0 0 {name=l2088 lab=vdd}
C {asap7/pfet.sym} 4440 -200 0 0 {name=NPD7 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 4460 -230 0 0 {name=l2089 lab=sd}
C {lab_pin.sym} 4420 -200 0 0 {name=l2090 lab=pc}
C {lab_pin.sym} 4460 -170 0 0 {name=l2091 lab=pc}
C {lab_pin.sym} 4460 -200 0 0 {name=l2092 lab=vdd}
C {asap7/pfet.sym} 4560 -200 0 0 {name=NPD8 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 4580 -230 0 0 {name=l2093 lab=sd}
C {lab_pin.sym} 4540 -200 0 0 {name=l2094 lab=pc}
C {lab_pin.sym} 4580 -170 0 0 {name=l2095 lab=pc}
C {lab_pin.sym} 4580 -200 0 0 {name=l2096 lab=vdd}
C {asap7/pfet.sym} 4800 -200 0 0 {name=NPE5 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 4820 -230 0 0 {name=l2097 lab=se}
C {lab_pin.sym} 4780 -200 0 0 {name=l2098 lab=pc}
C {lab_pin.sym} 4820 -170 0 0 {name=l2099 lab=vnb}
C {lab_pin.sym} 4820 -200 0 0 {name=l2100 lab=vdd}
C {asap7/pfet.sym} 4920 -200 0 0 {name=NPE6 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 4940 -230 0 0 {name=l2101 lab=se}
C {lab_pin.sym} 4900 -200 0 0 {name=l2102 lab=pc}
C {lab_pin.sym} 4940 -170 0 0 {name=l2103 lab=vnb}
C {lab_pin.sym} 4940 -200 0 0 {name=l2104 lab=vdd}
C {asap7/pfet.sym} 5040 -200 0 0 {name=NPE7 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 5060 -230 0 0 {name=l2105 lab=se}
C {lab_pin.sym} 5020 -200 0 0 {name=l2106 lab=pc}
C {lab_pin.sym} 5060 -170 0 0 {name=l2107 lab=vnb}
C {lab_pin.sym} 5060 -200 0 0 {name=l2108 lab=vdd}
C {asap7/pfet.sym} 5160 -200 0 0 {name=NPE8 model=pmos_lvt L=40n nfin=32}
C {lab_pin.sym} 5180 -230 0 0 {name=l2109 lab=se}
C {lab_pin.sym} 5140 -200 0 0 {name=l2110 lab=pc}
C {lab_pin.sym} 5180 -170 0 0 {name=l2111 lab=vnb}
C {lab_pin.sym} 5180 -200 0 0 {name=l2112 lab=vdd}
T {source resistors, about 0.1 V each at tt, band 0, vctrl 0.45 V: RA and RB 400 Ohm, RC 142 Ohm, RT 133 Ohm and RU 800 Ohm hold the pbias groups at one density, RD and RE 167 Ohm. The mirror ratios are then set by resistors, which carry no mismatch. NPB and NPC are 8 x nfin=16 and 8 x nfin=45, NPD and NPE 8 x nfin=32} 3000 -750 0 0 0.2 0.2 {}
