v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica-feedback bias for the ring starve gates} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 60 0 0 {name=p6 lab=pd}
C {opin.sym} -400 80 0 0 {name=p2 lab=vnb}
C {opin.sym} -400 120 0 0 {name=p3 lab=vpb}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -600 0 0 {name=NPA1[31:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 600 -600 0 0 {name=NPB1[31:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 620 -630 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 620 -570 0 0 {name=l7 lab=x}
C {lab_pin.sym} 620 -600 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 0 -450 0 0 {name=NNA1[31:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 -480 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -20 -450 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 -420 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -450 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 600 -450 0 0 {name=NNB1[63:0] model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 620 -480 0 0 {name=l13 lab=x}
C {lab_pin.sym} 580 -450 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 620 -420 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 620 -450 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 120 -600 0 0 {name=NPA2[31:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 100 -600 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 140 -570 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 140 -600 0 0 {name=l20 lab=vdd}
C {asap7/pfet.sym} 720 -600 0 0 {name=NPB2[31:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 740 -630 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 700 -600 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 740 -570 0 0 {name=l23 lab=x}
C {lab_pin.sym} 740 -600 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 120 -450 0 0 {name=NNA2[31:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 -480 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 100 -450 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 140 -420 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 140 -450 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 720 -450 0 0 {name=NNB2[63:0] model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 740 -480 0 0 {name=l29 lab=x}
C {lab_pin.sym} 700 -450 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 740 -420 0 0 {name=l31 lab=rs}
C {lab_pin.sym} 740 -450 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 240 -600 0 0 {name=NPA3[31:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 -630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 220 -600 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 260 -570 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 260 -600 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 840 -600 0 0 {name=NPB3[31:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 860 -630 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 820 -600 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 860 -570 0 0 {name=l39 lab=x}
C {lab_pin.sym} 860 -600 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 240 -450 0 0 {name=NNA3[31:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 -480 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 220 -450 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 260 -420 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 260 -450 0 0 {name=l44 lab=vss}
C {asap7/nfet.sym} 840 -450 0 0 {name=NNB3[63:0] model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 860 -480 0 0 {name=l45 lab=x}
C {lab_pin.sym} 820 -450 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 860 -420 0 0 {name=l47 lab=rs}
C {lab_pin.sym} 860 -450 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 360 -600 0 0 {name=NPA4[31:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 -630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 340 -600 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 380 -570 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 380 -600 0 0 {name=l52 lab=vdd}
C {asap7/pfet.sym} 960 -600 0 0 {name=NPB4[31:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 980 -630 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 940 -600 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 980 -570 0 0 {name=l55 lab=x}
C {lab_pin.sym} 980 -600 0 0 {name=l56 lab=vdd}
C {asap7/nfet.sym} 360 -450 0 0 {name=NNA4[31:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 -480 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 340 -450 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 380 -420 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 380 -450 0 0 {name=l60 lab=vss}
C {asap7/nfet.sym} 960 -450 0 0 {name=NNB4[63:0] model=nmos_lvt L=40n nfin=4}
C {lab_pin.sym} 980 -480 0 0 {name=l61 lab=x}
C {lab_pin.sym} 940 -450 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 980 -420 0 0 {name=l63 lab=rs}
C {lab_pin.sym} 980 -450 0 0 {name=l64 lab=vss}
C {asap7/res.sym} 1200 -350 0 0 {name=R1 value="\{312.5*rscale\}"}
C {lab_pin.sym} 1200 -380 0 0 {name=l65 lab=rs}
C {lab_pin.sym} 1200 -320 0 0 {name=l66 lab=vss}
T {constant-gm reference, 128 fins against 1024, L=40n, about 0.1 V on R1. vnb moves by 0.40 to 0.85 mV for each mV of offset in NPA, NPB and NNA, so each is 4 x 32 instances of nfin=1 (1.3 mV for the group), and NNB 4 x 64 of nfin=4. The amplifier below holds the drain of NNB (x) at nbias, so neither NNB's DIBL nor the PMOS output resistance moves the current with vdd. Every branch of the cell runs at 32 times its first current, so the bias noise on vnb and vpb is 15 dB lower} 0 -680 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1400 -570 0 0 {name=l76 lab=r2bot}
T {start-up, off once nbias is up. NS2 has 4 fins, because at 32 the operating point of the ring decks failed at ff_cold, and at tt a supply ramp starts the ring as fast with 4} 1400 -680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -200 0 0 {name=NPC1[89:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 -230 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 20 -170 0 0 {name=l79 lab=vnb}
C {lab_pin.sym} 20 -200 0 0 {name=l80 lab=vdd}
C {asap7/pfet.sym} 600 -200 0 0 {name=NPD1[63:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 620 -230 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l82 lab=pc}
C {lab_pin.sym} 620 -170 0 0 {name=l83 lab=pc}
C {lab_pin.sym} 620 -200 0 0 {name=l84 lab=vdd}
C {asap7/pfet.sym} 1200 -200 0 0 {name=NPE1[63:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1220 -230 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l86 lab=pc}
C {lab_pin.sym} 1220 -170 0 0 {name=l87 lab=vnb}
C {lab_pin.sym} 1220 -200 0 0 {name=l88 lab=vdd}
C {asap7/nfet.sym} 600 -50 0 0 {name=NNC1[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 620 -80 0 0 {name=l89 lab=pc}
C {lab_pin.sym} 580 -50 0 0 {name=l90 lab=vcg}
C {lab_pin.sym} 620 -20 0 0 {name=l91 lab=rc}
C {lab_pin.sym} 620 -50 0 0 {name=l92 lab=vss}
C {asap7/nfet.sym} 0 100 0 0 {name=NND1[127:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l93 lab=vnb}
C {lab_pin.sym} -20 100 0 0 {name=l94 lab=vnb}
C {lab_pin.sym} 20 130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l96 lab=vss}
C {asap7/pfet.sym} 120 -200 0 0 {name=NPC2[89:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 -230 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 100 -200 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 140 -170 0 0 {name=l99 lab=vnb}
C {lab_pin.sym} 140 -200 0 0 {name=l100 lab=vdd}
C {asap7/pfet.sym} 720 -200 0 0 {name=NPD2[63:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 740 -230 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 700 -200 0 0 {name=l102 lab=pc}
C {lab_pin.sym} 740 -170 0 0 {name=l103 lab=pc}
C {lab_pin.sym} 740 -200 0 0 {name=l104 lab=vdd}
C {asap7/pfet.sym} 1320 -200 0 0 {name=NPE2[63:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1340 -230 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1300 -200 0 0 {name=l106 lab=pc}
C {lab_pin.sym} 1340 -170 0 0 {name=l107 lab=vnb}
C {lab_pin.sym} 1340 -200 0 0 {name=l108 lab=vdd}
C {asap7/nfet.sym} 720 -50 0 0 {name=NNC2[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 740 -80 0 0 {name=l109 lab=pc}
C {lab_pin.sym} 700 -50 0 0 {name=l110 lab=vcg}
C {lab_pin.sym} 740 -20 0 0 {name=l111 lab=rc}
C {lab_pin.sym} 740 -50 0 0 {name=l112 lab=vss}
C {asap7/nfet.sym} 120 100 0 0 {name=NND2[127:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 70 0 0 {name=l113 lab=vnb}
C {lab_pin.sym} 100 100 0 0 {name=l114 lab=vnb}
C {lab_pin.sym} 140 130 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 140 100 0 0 {name=l116 lab=vss}
C {asap7/pfet.sym} 240 -200 0 0 {name=NPC3[89:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 -230 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} 260 -170 0 0 {name=l119 lab=vnb}
C {lab_pin.sym} 260 -200 0 0 {name=l120 lab=vdd}
C {asap7/pfet.sym} 840 -200 0 0 {name=NPD3[63:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 860 -230 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l122 lab=pc}
C {lab_pin.sym} 860 -170 0 0 {name=l123 lab=pc}
C {lab_pin.sym} 860 -200 0 0 {name=l124 lab=vdd}
C {asap7/pfet.sym} 1440 -200 0 0 {name=NPE3[63:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1460 -230 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l126 lab=pc}
C {lab_pin.sym} 1460 -170 0 0 {name=l127 lab=vnb}
C {lab_pin.sym} 1460 -200 0 0 {name=l128 lab=vdd}
C {asap7/nfet.sym} 840 -50 0 0 {name=NNC3[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 860 -80 0 0 {name=l129 lab=pc}
C {lab_pin.sym} 820 -50 0 0 {name=l130 lab=vcg}
C {lab_pin.sym} 860 -20 0 0 {name=l131 lab=rc}
C {lab_pin.sym} 860 -50 0 0 {name=l132 lab=vss}
C {asap7/nfet.sym} 240 100 0 0 {name=NND3[127:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 70 0 0 {name=l133 lab=vnb}
C {lab_pin.sym} 220 100 0 0 {name=l134 lab=vnb}
C {lab_pin.sym} 260 130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 260 100 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 360 -200 0 0 {name=NPC4[89:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 -230 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l138 lab=pbias}
C {lab_pin.sym} 380 -170 0 0 {name=l139 lab=vnb}
C {lab_pin.sym} 380 -200 0 0 {name=l140 lab=vdd}
C {asap7/pfet.sym} 960 -200 0 0 {name=NPD4[63:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 980 -230 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 940 -200 0 0 {name=l142 lab=pc}
C {lab_pin.sym} 980 -170 0 0 {name=l143 lab=pc}
C {lab_pin.sym} 980 -200 0 0 {name=l144 lab=vdd}
C {asap7/pfet.sym} 1560 -200 0 0 {name=NPE4[63:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1580 -230 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1540 -200 0 0 {name=l146 lab=pc}
C {lab_pin.sym} 1580 -170 0 0 {name=l147 lab=vnb}
C {lab_pin.sym} 1580 -200 0 0 {name=l148 lab=vdd}
C {asap7/nfet.sym} 960 -50 0 0 {name=NNC4[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 980 -80 0 0 {name=l149 lab=pc}
C {lab_pin.sym} 940 -50 0 0 {name=l150 lab=vcg}
C {lab_pin.sym} 980 -20 0 0 {name=l151 lab=rc}
C {lab_pin.sym} 980 -50 0 0 {name=l152 lab=vss}
C {asap7/nfet.sym} 360 100 0 0 {name=NND4[127:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 70 0 0 {name=l153 lab=vnb}
C {lab_pin.sym} 340 100 0 0 {name=l154 lab=vnb}
C {lab_pin.sym} 380 130 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l156 lab=vss}
C {asap7/res.sym} 800 50 0 0 {name=R3 value="\{156.25*rscale\}"}
C {lab_pin.sym} 800 20 0 0 {name=l157 lab=rc}
C {lab_pin.sym} 800 80 0 0 {name=l158 lab=vss}
T {reference current plus a degenerated vctrl current into the master, which sets the band span} 0 -280 0 0 0.2 0.2 {}
T {master 512 fins, L=40n: mirrors into every starve NMOS. NPC is 360 fins, so with R7's current the master carries what it did with 4 x nfin=128 at tt. An offset in the master moves vnb one for one and the ring's frequency 1.4 % a mV, so master, NPC, NPD, NPE and NNC are built of nfin=1 instances (4 x 128, 4 x 90, 4 x 64 each)} 0 160 0 0 0.2 0.2 {}
C {asap7/capa.sym} 700 130 0 0 {name=C2 value="\{15.8p*cscale\}"}
C {lab_pin.sym} 700 100 0 0 {name=l159 lab=vnb}
C {lab_pin.sym} 700 160 0 0 {name=l160 lab=vss}
T {15.8p on vnb: 32 times the 400f that brought the bias response to 100 MHz supply ripple into phase, plus 31 times the ring's own gate load. vctrl to vnb stays flat to 230 MHz} 700 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 300 0 0 {name=NPR1[95:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l162 lab=vpb}
C {lab_pin.sym} 20 330 0 0 {name=l163 lab=rtop}
C {lab_pin.sym} 20 300 0 0 {name=l164 lab=vdd}
C {asap7/nfet.sym} 0 600 0 0 {name=NNR1[95:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l165 lab=rbot}
C {lab_pin.sym} -20 600 0 0 {name=l166 lab=vnb}
C {lab_pin.sym} 20 630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l168 lab=vss}
C {asap7/pfet.sym} 120 300 0 0 {name=NPR2[95:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 270 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 100 300 0 0 {name=l170 lab=vpb}
C {lab_pin.sym} 140 330 0 0 {name=l171 lab=rtop}
C {lab_pin.sym} 140 300 0 0 {name=l172 lab=vdd}
C {asap7/nfet.sym} 120 600 0 0 {name=NNR2[95:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 570 0 0 {name=l173 lab=rbot}
C {lab_pin.sym} 100 600 0 0 {name=l174 lab=vnb}
C {lab_pin.sym} 140 630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 140 600 0 0 {name=l176 lab=vss}
C {asap7/pfet.sym} 240 300 0 0 {name=NPR3[95:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 270 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 220 300 0 0 {name=l178 lab=vpb}
C {lab_pin.sym} 260 330 0 0 {name=l179 lab=rtop}
C {lab_pin.sym} 260 300 0 0 {name=l180 lab=vdd}
C {asap7/nfet.sym} 240 600 0 0 {name=NNR3[95:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 570 0 0 {name=l181 lab=rbot}
C {lab_pin.sym} 220 600 0 0 {name=l182 lab=vnb}
C {lab_pin.sym} 260 630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 260 600 0 0 {name=l184 lab=vss}
C {asap7/pfet.sym} 360 300 0 0 {name=NPR4[95:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 270 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 340 300 0 0 {name=l186 lab=vpb}
C {lab_pin.sym} 380 330 0 0 {name=l187 lab=rtop}
C {lab_pin.sym} 380 300 0 0 {name=l188 lab=vdd}
C {asap7/nfet.sym} 360 600 0 0 {name=NNR4[95:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 570 0 0 {name=l189 lab=rbot}
C {lab_pin.sym} 340 600 0 0 {name=l190 lab=vnb}
C {lab_pin.sym} 380 630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l192 lab=vss}
C {asap7/pfet.sym} 600 400 0 0 {name=NPR5[63:0] model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 620 370 0 0 {name=l193 lab=rtop}
C {lab_pin.sym} 580 400 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 620 430 0 0 {name=l195 lab=replica}
C {lab_pin.sym} 620 400 0 0 {name=l196 lab=vdd}
C {asap7/nfet.sym} 600 500 0 0 {name=NNR5[63:0] model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 620 470 0 0 {name=l197 lab=replica}
C {lab_pin.sym} 580 500 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 620 530 0 0 {name=l199 lab=rbot}
C {lab_pin.sym} 620 500 0 0 {name=l200 lab=vss}
T {replica half-stage with a stage's starve groups and switch size, same current density, both switches on. Its starve groups move vpb one for one, so they are split like the ring's (384 instances of nfin=1, switches 64 x nfin=8)} 0 220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=NPT1[23:0] model=pmos_lvt L=40n nfin=4}
C {lab_pin.sym} 20 770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l202 lab=pbias}
C {lab_pin.sym} 20 830 0 0 {name=l203 lab=tail}
C {lab_pin.sym} 20 800 0 0 {name=l204 lab=vdd}
C {asap7/pfet.sym} 0 950 0 0 {name=NPI1[63:0] model=pmos_slvt L=40n nfin=4}
C {lab_pin.sym} 20 920 0 0 {name=l205 lab=tail}
C {lab_pin.sym} -20 950 0 0 {name=l206 lab=replica}
C {lab_pin.sym} 20 980 0 0 {name=l207 lab=oa}
C {lab_pin.sym} 20 950 0 0 {name=l208 lab=vdd}
C {asap7/pfet.sym} 600 950 0 0 {name=NPJ1[63:0] model=pmos_slvt L=40n nfin=4}
C {lab_pin.sym} 620 920 0 0 {name=l209 lab=tail}
C {lab_pin.sym} 580 950 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 620 980 0 0 {name=l211 lab=vpb}
C {lab_pin.sym} 620 950 0 0 {name=l212 lab=vdd}
C {asap7/nfet.sym} 0 1100 0 0 {name=NNL1[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 1070 0 0 {name=l213 lab=oa}
C {lab_pin.sym} -20 1100 0 0 {name=l214 lab=oa}
C {lab_pin.sym} 20 1130 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l216 lab=vss}
C {asap7/nfet.sym} 600 1100 0 0 {name=NNM1[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 620 1070 0 0 {name=l217 lab=vpb}
C {lab_pin.sym} 580 1100 0 0 {name=l218 lab=oa}
C {lab_pin.sym} 620 1130 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=l220 lab=vss}
C {asap7/pfet.sym} 120 800 0 0 {name=NPT2[23:0] model=pmos_lvt L=40n nfin=4}
C {lab_pin.sym} 140 770 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 100 800 0 0 {name=l222 lab=pbias}
C {lab_pin.sym} 140 830 0 0 {name=l223 lab=tail}
C {lab_pin.sym} 140 800 0 0 {name=l224 lab=vdd}
C {asap7/pfet.sym} 120 950 0 0 {name=NPI2[63:0] model=pmos_slvt L=40n nfin=4}
C {lab_pin.sym} 140 920 0 0 {name=l225 lab=tail}
C {lab_pin.sym} 100 950 0 0 {name=l226 lab=replica}
C {lab_pin.sym} 140 980 0 0 {name=l227 lab=oa}
C {lab_pin.sym} 140 950 0 0 {name=l228 lab=vdd}
C {asap7/pfet.sym} 720 950 0 0 {name=NPJ2[63:0] model=pmos_slvt L=40n nfin=4}
C {lab_pin.sym} 740 920 0 0 {name=l229 lab=tail}
C {lab_pin.sym} 700 950 0 0 {name=l230 lab=nbias}
C {lab_pin.sym} 740 980 0 0 {name=l231 lab=vpb}
C {lab_pin.sym} 740 950 0 0 {name=l232 lab=vdd}
C {asap7/nfet.sym} 120 1100 0 0 {name=NNL2[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 1070 0 0 {name=l233 lab=oa}
C {lab_pin.sym} 100 1100 0 0 {name=l234 lab=oa}
C {lab_pin.sym} 140 1130 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 140 1100 0 0 {name=l236 lab=vss}
C {asap7/nfet.sym} 720 1100 0 0 {name=NNM2[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 740 1070 0 0 {name=l237 lab=vpb}
C {lab_pin.sym} 700 1100 0 0 {name=l238 lab=oa}
C {lab_pin.sym} 740 1130 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l240 lab=vss}
C {asap7/pfet.sym} 240 800 0 0 {name=NPT3[23:0] model=pmos_lvt L=40n nfin=4}
C {lab_pin.sym} 260 770 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l242 lab=pbias}
C {lab_pin.sym} 260 830 0 0 {name=l243 lab=tail}
C {lab_pin.sym} 260 800 0 0 {name=l244 lab=vdd}
C {asap7/pfet.sym} 240 950 0 0 {name=NPI3[63:0] model=pmos_slvt L=40n nfin=4}
C {lab_pin.sym} 260 920 0 0 {name=l245 lab=tail}
C {lab_pin.sym} 220 950 0 0 {name=l246 lab=replica}
C {lab_pin.sym} 260 980 0 0 {name=l247 lab=oa}
C {lab_pin.sym} 260 950 0 0 {name=l248 lab=vdd}
C {asap7/pfet.sym} 840 950 0 0 {name=NPJ3[63:0] model=pmos_slvt L=40n nfin=4}
C {lab_pin.sym} 860 920 0 0 {name=l249 lab=tail}
C {lab_pin.sym} 820 950 0 0 {name=l250 lab=nbias}
C {lab_pin.sym} 860 980 0 0 {name=l251 lab=vpb}
C {lab_pin.sym} 860 950 0 0 {name=l252 lab=vdd}
C {asap7/nfet.sym} 240 1100 0 0 {name=NNL3[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 1070 0 0 {name=l253 lab=oa}
C {lab_pin.sym} 220 1100 0 0 {name=l254 lab=oa}
C {lab_pin.sym} 260 1130 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 260 1100 0 0 {name=l256 lab=vss}
C {asap7/nfet.sym} 840 1100 0 0 {name=NNM3[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 860 1070 0 0 {name=l257 lab=vpb}
C {lab_pin.sym} 820 1100 0 0 {name=l258 lab=oa}
C {lab_pin.sym} 860 1130 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 860 1100 0 0 {name=l260 lab=vss}
C {asap7/pfet.sym} 360 800 0 0 {name=NPT4[23:0] model=pmos_lvt L=40n nfin=4}
C {lab_pin.sym} 380 770 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 340 800 0 0 {name=l262 lab=pbias}
C {lab_pin.sym} 380 830 0 0 {name=l263 lab=tail}
C {lab_pin.sym} 380 800 0 0 {name=l264 lab=vdd}
C {asap7/pfet.sym} 360 950 0 0 {name=NPI4[63:0] model=pmos_slvt L=40n nfin=4}
C {lab_pin.sym} 380 920 0 0 {name=l265 lab=tail}
C {lab_pin.sym} 340 950 0 0 {name=l266 lab=replica}
C {lab_pin.sym} 380 980 0 0 {name=l267 lab=oa}
C {lab_pin.sym} 380 950 0 0 {name=l268 lab=vdd}
C {asap7/pfet.sym} 960 950 0 0 {name=NPJ4[63:0] model=pmos_slvt L=40n nfin=4}
C {lab_pin.sym} 980 920 0 0 {name=l269 lab=tail}
C {lab_pin.sym} 940 950 0 0 {name=l270 lab=nbias}
C {lab_pin.sym} 980 980 0 0 {name=l271 lab=vpb}
C {lab_pin.sym} 980 950 0 0 {name=l272 lab=vdd}
C {asap7/nfet.sym} 360 1100 0 0 {name=NNL4[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 1070 0 0 {name=l273 lab=oa}
C {lab_pin.sym} 340 1100 0 0 {name=l274 lab=oa}
C {lab_pin.sym} 380 1130 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l276 lab=vss}
C {asap7/nfet.sym} 960 1100 0 0 {name=NNM4[63:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 980 1070 0 0 {name=l277 lab=vpb}
C {lab_pin.sym} 940 1100 0 0 {name=l278 lab=oa}
C {lab_pin.sym} 980 1130 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 980 1100 0 0 {name=l280 lab=vss}
T {OTA holds the replica node at nbias, an NMOS threshold above vss. slvt input pair 4 x nfin=256, so the tail sits low enough to keep its own drain-source headroom at the slow, cold, low supply crossing. Tail 4 x nfin=96, mirror 4 x nfin=64. An offset here moves vpb by 0.02 to 0.09 mV a mV, which at four instances a group was a third of vpb's spread at ss_hot, so the pair is 4 x 64 instances of nfin=4, the mirror 4 x 64 of nfin=1 and the tail 4 x 24 of nfin=4} 0 720 0 0 0.2 0.2 {}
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
C {asap7/pfet.sym} 1800 -600 0 0 {name=NPU1[15:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1820 -630 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 1780 -600 0 0 {name=l290 lab=pbias}
C {lab_pin.sym} 1820 -570 0 0 {name=l291 lab=ta}
C {lab_pin.sym} 1820 -600 0 0 {name=l292 lab=vdd}
C {asap7/pfet.sym} 1800 -450 0 0 {name=NPK1[47:0] model=pmos_slvt L=40n nfin=1}
C {lab_pin.sym} 1820 -480 0 0 {name=l293 lab=ta}
C {lab_pin.sym} 1780 -450 0 0 {name=l294 lab=x}
C {lab_pin.sym} 1820 -420 0 0 {name=l295 lab=ob}
C {lab_pin.sym} 1820 -450 0 0 {name=l296 lab=vdd}
C {asap7/nfet.sym} 1800 -300 0 0 {name=NNK1[11:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1820 -330 0 0 {name=l297 lab=ob}
C {lab_pin.sym} 1780 -300 0 0 {name=l298 lab=ob}
C {lab_pin.sym} 1820 -270 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1820 -300 0 0 {name=l300 lab=vss}
C {asap7/pfet.sym} 2400 -450 0 0 {name=NPL1[47:0] model=pmos_slvt L=40n nfin=1}
C {lab_pin.sym} 2420 -480 0 0 {name=l301 lab=ta}
C {lab_pin.sym} 2380 -450 0 0 {name=l302 lab=nbias}
C {lab_pin.sym} 2420 -420 0 0 {name=l303 lab=pbias}
C {lab_pin.sym} 2420 -450 0 0 {name=l304 lab=vdd}
C {asap7/nfet.sym} 2400 -300 0 0 {name=NNN1[11:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 2420 -330 0 0 {name=l305 lab=pbias}
C {lab_pin.sym} 2380 -300 0 0 {name=l306 lab=ob}
C {lab_pin.sym} 2420 -270 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 2420 -300 0 0 {name=l308 lab=vss}
C {asap7/pfet.sym} 1920 -600 0 0 {name=NPU2[15:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1940 -630 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1900 -600 0 0 {name=l310 lab=pbias}
C {lab_pin.sym} 1940 -570 0 0 {name=l311 lab=ta}
C {lab_pin.sym} 1940 -600 0 0 {name=l312 lab=vdd}
C {asap7/pfet.sym} 1920 -450 0 0 {name=NPK2[47:0] model=pmos_slvt L=40n nfin=1}
C {lab_pin.sym} 1940 -480 0 0 {name=l313 lab=ta}
C {lab_pin.sym} 1900 -450 0 0 {name=l314 lab=x}
C {lab_pin.sym} 1940 -420 0 0 {name=l315 lab=ob}
C {lab_pin.sym} 1940 -450 0 0 {name=l316 lab=vdd}
C {asap7/nfet.sym} 1920 -300 0 0 {name=NNK2[11:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 1940 -330 0 0 {name=l317 lab=ob}
C {lab_pin.sym} 1900 -300 0 0 {name=l318 lab=ob}
C {lab_pin.sym} 1940 -270 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1940 -300 0 0 {name=l320 lab=vss}
C {asap7/pfet.sym} 2520 -450 0 0 {name=NPL2[47:0] model=pmos_slvt L=40n nfin=1}
C {lab_pin.sym} 2540 -480 0 0 {name=l321 lab=ta}
C {lab_pin.sym} 2500 -450 0 0 {name=l322 lab=nbias}
C {lab_pin.sym} 2540 -420 0 0 {name=l323 lab=pbias}
C {lab_pin.sym} 2540 -450 0 0 {name=l324 lab=vdd}
C {asap7/nfet.sym} 2520 -300 0 0 {name=NNN2[11:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 2540 -330 0 0 {name=l325 lab=pbias}
C {lab_pin.sym} 2500 -300 0 0 {name=l326 lab=ob}
C {lab_pin.sym} 2540 -270 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2540 -300 0 0 {name=l328 lab=vss}
C {asap7/pfet.sym} 2040 -600 0 0 {name=NPU3[15:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 2060 -630 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 2020 -600 0 0 {name=l330 lab=pbias}
C {lab_pin.sym} 2060 -570 0 0 {name=l331 lab=ta}
C {lab_pin.sym} 2060 -600 0 0 {name=l332 lab=vdd}
C {asap7/pfet.sym} 2040 -450 0 0 {name=NPK3[47:0] model=pmos_slvt L=40n nfin=1}
C {lab_pin.sym} 2060 -480 0 0 {name=l333 lab=ta}
C {lab_pin.sym} 2020 -450 0 0 {name=l334 lab=x}
C {lab_pin.sym} 2060 -420 0 0 {name=l335 lab=ob}
C {lab_pin.sym} 2060 -450 0 0 {name=l336 lab=vdd}
C {asap7/nfet.sym} 2040 -300 0 0 {name=NNK3[11:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 2060 -330 0 0 {name=l337 lab=ob}
C {lab_pin.sym} 2020 -300 0 0 {name=l338 lab=ob}
C {lab_pin.sym} 2060 -270 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2060 -300 0 0 {name=l340 lab=vss}
C {asap7/pfet.sym} 2640 -450 0 0 {name=NPL3[47:0] model=pmos_slvt L=40n nfin=1}
C {lab_pin.sym} 2660 -480 0 0 {name=l341 lab=ta}
C {lab_pin.sym} 2620 -450 0 0 {name=l342 lab=nbias}
C {lab_pin.sym} 2660 -420 0 0 {name=l343 lab=pbias}
C {lab_pin.sym} 2660 -450 0 0 {name=l344 lab=vdd}
C {asap7/nfet.sym} 2640 -300 0 0 {name=NNN3[11:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 2660 -330 0 0 {name=l345 lab=pbias}
C {lab_pin.sym} 2620 -300 0 0 {name=l346 lab=ob}
C {lab_pin.sym} 2660 -270 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 2660 -300 0 0 {name=l348 lab=vss}
C {asap7/pfet.sym} 2160 -600 0 0 {name=NPU4[15:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 2180 -630 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 2140 -600 0 0 {name=l350 lab=pbias}
C {lab_pin.sym} 2180 -570 0 0 {name=l351 lab=ta}
C {lab_pin.sym} 2180 -600 0 0 {name=l352 lab=vdd}
C {asap7/pfet.sym} 2160 -450 0 0 {name=NPK4[47:0] model=pmos_slvt L=40n nfin=1}
C {lab_pin.sym} 2180 -480 0 0 {name=l353 lab=ta}
C {lab_pin.sym} 2140 -450 0 0 {name=l354 lab=x}
C {lab_pin.sym} 2180 -420 0 0 {name=l355 lab=ob}
C {lab_pin.sym} 2180 -450 0 0 {name=l356 lab=vdd}
C {asap7/nfet.sym} 2160 -300 0 0 {name=NNK4[11:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 2180 -330 0 0 {name=l357 lab=ob}
C {lab_pin.sym} 2140 -300 0 0 {name=l358 lab=ob}
C {lab_pin.sym} 2180 -270 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 2180 -300 0 0 {name=l360 lab=vss}
C {asap7/pfet.sym} 2760 -450 0 0 {name=NPL4[47:0] model=pmos_slvt L=40n nfin=1}
C {lab_pin.sym} 2780 -480 0 0 {name=l361 lab=ta}
C {lab_pin.sym} 2740 -450 0 0 {name=l362 lab=nbias}
C {lab_pin.sym} 2780 -420 0 0 {name=l363 lab=pbias}
C {lab_pin.sym} 2780 -450 0 0 {name=l364 lab=vdd}
C {asap7/nfet.sym} 2760 -300 0 0 {name=NNN4[11:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 2780 -330 0 0 {name=l365 lab=pbias}
C {lab_pin.sym} 2740 -300 0 0 {name=l366 lab=ob}
C {lab_pin.sym} 2780 -270 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2780 -300 0 0 {name=l368 lab=vss}
T {amplifier that holds x at nbias and drives pbias. Tail 4 x nfin=16, half a reference branch's current. slvt pair 4 x nfin=48 for the same headroom as the replica OTA at its common mode, mirror 4 x nfin=12. Its offsets move vnb and vpb by 0.01 to 0.08 mV a mV, so each group is built of nfin=1 instances (pair 4 x 48, mirror 4 x 12, tail 4 x 16)} 1800 -720 0 0 0.2 0.2 {}
C {asap7/res.sym} 1400 100 0 0 {name=R7 value="\{1.289k*rscale\}"}
C {lab_pin.sym} 1400 70 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1400 130 0 0 {name=l370 lab=r7bot}
T {R7 from vdd into the master, about a fifth of its current. It sets a supply term that does not move with temperature against the strongly starved ring's own negative one} 1400 180 0 0 0.2 0.2 {}
C {asap7/res.sym} 1600 100 0 0 {name=R8 value="\{100k*rscale\}"}
C {lab_pin.sym} 1600 70 0 0 {name=l371 lab=x}
C {lab_pin.sym} 1600 130 0 0 {name=l372 lab=pbias}
T {R8 gives x a DC path to pbias. Without it the operating point of a ring deck at ff_cold failed for one band, and it moves nbias by only 0.2 mV at tt} 1600 180 0 0 0.2 0.2 {}
T {power-down, pd high: pbias and vpb to vdd, nbias, vnb, start, vcg, ob and oa to vss, and R2, R7 and the vctrl gate opened. Every clamp is off while running, and no switch sits where its threshold could set a current} 3000 -720 0 0 0.2 0.2 {}
T {pd inverter, nfin=2} 3000 -660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 -600 0 0 {name=NQI1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3020 -630 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 2980 -600 0 0 {name=l374 lab=pd}
C {lab_pin.sym} 3020 -570 0 0 {name=l375 lab=pd_b}
C {lab_pin.sym} 3020 -600 0 0 {name=l376 lab=vdd}
C {asap7/nfet.sym} 3000 -450 0 0 {name=NQI2 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3020 -480 0 0 {name=l377 lab=pd_b}
C {lab_pin.sym} 2980 -450 0 0 {name=l378 lab=pd}
C {lab_pin.sym} 3020 -420 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 3020 -450 0 0 {name=l380 lab=vss}
T {clamps rvt nfin=2, L=40n, where only leakage has to be held. The pbias pull-up (lvt nfin=8, L=20n) and the nbias clamp (lvt nfin=4, L=20n) are stronger, because with 2 rvt fins the reference held itself on at 1.2 mA} 3200 -660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3200 -600 0 0 {name=NQP1 model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 3220 -630 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 3180 -600 0 0 {name=l382 lab=pd_b}
C {lab_pin.sym} 3220 -570 0 0 {name=l383 lab=pbias}
C {lab_pin.sym} 3220 -600 0 0 {name=l384 lab=vdd}
C {asap7/pfet.sym} 3320 -600 0 0 {name=NQP2 model=pmos_rvt L=40n nfin=2}
C {lab_pin.sym} 3340 -630 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 3300 -600 0 0 {name=l386 lab=pd_b}
C {lab_pin.sym} 3340 -570 0 0 {name=l387 lab=vpb}
C {lab_pin.sym} 3340 -600 0 0 {name=l388 lab=vdd}
C {asap7/nfet.sym} 3200 -450 0 0 {name=NQN1 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 3220 -480 0 0 {name=l389 lab=nbias}
C {lab_pin.sym} 3180 -450 0 0 {name=l390 lab=pd}
C {lab_pin.sym} 3220 -420 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 3220 -450 0 0 {name=l392 lab=vss}
C {asap7/nfet.sym} 3320 -450 0 0 {name=NQN2 model=nmos_rvt L=40n nfin=2}
C {lab_pin.sym} 3340 -480 0 0 {name=l393 lab=vnb}
C {lab_pin.sym} 3300 -450 0 0 {name=l394 lab=pd}
C {lab_pin.sym} 3340 -420 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 3340 -450 0 0 {name=l396 lab=vss}
C {asap7/nfet.sym} 3440 -450 0 0 {name=NQN3 model=nmos_rvt L=40n nfin=2}
C {lab_pin.sym} 3460 -480 0 0 {name=l397 lab=start}
C {lab_pin.sym} 3420 -450 0 0 {name=l398 lab=pd}
C {lab_pin.sym} 3460 -420 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 3460 -450 0 0 {name=l400 lab=vss}
C {asap7/nfet.sym} 3560 -450 0 0 {name=NQN4 model=nmos_rvt L=40n nfin=2}
C {lab_pin.sym} 3580 -480 0 0 {name=l401 lab=vcg}
C {lab_pin.sym} 3540 -450 0 0 {name=l402 lab=pd}
C {lab_pin.sym} 3580 -420 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 3580 -450 0 0 {name=l404 lab=vss}
T {R2 switch, nfin=2, between R2 and start for the same reason as R7's. R2's few uA only have to hold start high or low, so the drop on the switch while running does not matter} 3000 -300 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 -250 0 0 {name=NQS1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 3020 -280 0 0 {name=l405 lab=r2bot}
C {lab_pin.sym} 2980 -250 0 0 {name=l406 lab=pd}
C {lab_pin.sym} 3020 -220 0 0 {name=l407 lab=start}
C {lab_pin.sym} 3020 -250 0 0 {name=l408 lab=vdd}
T {R7 switch, nfin=1024, L=20n. It sits between R7 and the master, so each of its nodes keeps a DC path through R7 or the master's diode. A series PMOS at vdd left R7's top to the switch alone, and the ISF deck at ff_cold found a false operating point there. 11 Ohm at tt (6 to 18 over the corners), so R7 is 11 Ohm short of 1.3k and vnb is within 0.05 mV of the cell without pd. A 15 mV shift of the switch moves vnb by 13 uV at most.} 3200 -300 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3200 -250 0 0 {name=NQS2 model=nmos_lvt L=20n nfin=1024}
C {lab_pin.sym} 3220 -280 0 0 {name=l409 lab=r7bot}
C {lab_pin.sym} 3180 -250 0 0 {name=l410 lab=pd_b}
C {lab_pin.sym} 3220 -220 0 0 {name=l411 lab=vnb}
C {lab_pin.sym} 3220 -250 0 0 {name=l412 lab=vss}
T {vctrl gate, transmission gate nfin=16 a side, L=20n. It feeds only the gates of NNC, so it carries no DC current and drops nothing, but its channel's thermal noise reaches vnb as vctrl noise would. With 4 fins a side that was 9 % of the bias noise at 1 MHz at ff_cold, and with 16 it is 2.4 %. With 32 one ring deck's operating point failed at ff_cold. vctrl floats in power-down} 3000 -100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3000 -50 0 0 {name=NQT1 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 3020 -80 0 0 {name=l413 lab=vcg}
C {lab_pin.sym} 2980 -50 0 0 {name=l414 lab=pd_b}
C {lab_pin.sym} 3020 -20 0 0 {name=l415 lab=vctrl}
C {lab_pin.sym} 3020 -50 0 0 {name=l416 lab=vss}
C {asap7/pfet.sym} 3120 -50 0 0 {name=NQT2 model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 3140 -80 0 0 {name=l417 lab=vctrl}
C {lab_pin.sym} 3100 -50 0 0 {name=l418 lab=pd}
C {lab_pin.sym} 3140 -20 0 0 {name=l419 lab=vcg}
C {lab_pin.sym} 3140 -50 0 0 {name=l420 lab=vdd}
T {mirror clamps, lvt nfin=4, L=20n: they turn off the sinks that drive pbias and vpb. Without them both amplifiers hold their outputs against the pull-ups, and the cell stayed on at 2 mA with pd high} 3680 -660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3680 -450 0 0 {name=NQN5 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 3700 -480 0 0 {name=l421 lab=ob}
C {lab_pin.sym} 3660 -450 0 0 {name=l422 lab=pd}
C {lab_pin.sym} 3700 -420 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 3700 -450 0 0 {name=l424 lab=vss}
C {asap7/nfet.sym} 3800 -450 0 0 {name=NQN6 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 3820 -480 0 0 {name=l425 lab=oa}
C {lab_pin.sym} 3780 -450 0 0 {name=l426 lab=pd}
C {lab_pin.sym} 3820 -420 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 3820 -450 0 0 {name=l428 lab=vss}
T {replica pull-up: with vpb at vdd and nbias at vss the OTA's pair would still conduct from vpb into oa whenever the floating replica node sat low, 13 uA at ff_cold} 3440 -700 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3440 -600 0 0 {name=NQP3 model=pmos_rvt L=40n nfin=2}
C {lab_pin.sym} 3460 -630 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 3420 -600 0 0 {name=l434 lab=pd_b}
C {lab_pin.sym} 3460 -570 0 0 {name=l435 lab=replica}
C {lab_pin.sym} 3460 -600 0 0 {name=l436 lab=vdd}
