v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudo-differential current-starved ring stage with latch} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=inn}
C {opin.sym} -400 120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 160 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vpb}
C {ipin.sym} -400 240 0 0 {name=p6 lab=vnb}
C {ipin.sym} -400 260 0 0 {name=p9 lab=pd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {asap7/pfet.sym} 0 -300 0 0 {name=NP1[95:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vpb}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vtop}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 300 0 0 {name=NN1[95:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=vbot}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=vnb}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 120 -300 0 0 {name=NP2[95:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 100 -300 0 0 {name=l10 lab=vpb}
C {lab_pin.sym} 140 -270 0 0 {name=l11 lab=vtop}
C {lab_pin.sym} 140 -300 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 120 300 0 0 {name=NN2[95:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 140 270 0 0 {name=l13 lab=vbot}
C {lab_pin.sym} 100 300 0 0 {name=l14 lab=vnb}
C {lab_pin.sym} 140 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 140 300 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 240 -300 0 0 {name=NP3[95:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 220 -300 0 0 {name=l18 lab=vpb}
C {lab_pin.sym} 260 -270 0 0 {name=l19 lab=vtop}
C {lab_pin.sym} 260 -300 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 240 300 0 0 {name=NN3[95:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 260 270 0 0 {name=l21 lab=vbot}
C {lab_pin.sym} 220 300 0 0 {name=l22 lab=vnb}
C {lab_pin.sym} 260 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 260 300 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 360 -300 0 0 {name=NP4[95:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 340 -300 0 0 {name=l26 lab=vpb}
C {lab_pin.sym} 380 -270 0 0 {name=l27 lab=vtop}
C {lab_pin.sym} 380 -300 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 360 300 0 0 {name=NN4[95:0] model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 380 270 0 0 {name=l29 lab=vbot}
C {lab_pin.sym} 340 300 0 0 {name=l30 lab=vnb}
C {lab_pin.sym} 380 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l32 lab=vss}
T {PMOS starve shared by both halves, 4 x 96 instances of nfin=1, L=40n. Each instance carries its own 15 mV, so 384 of them hold the group to 0.77 mV, and a stage's starve group moves a spacing by 0.33 to 0.35 deg/mV. No more fins than needed, since charge left on vtop between edges adds supply sensitivity} 0 -380 0 0 0.2 0.2 {}
T {NMOS starve shared by both halves, 4 x 96 instances of nfin=1, L=40n: 0.77 mV for the group, against 0.39 deg/mV at tt and 0.70 at ff_cold, where it runs at 24 mV of overdrive. No more fins than needed, since charge left on vbot between edges adds supply sensitivity} 0 360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=NA1[63:0] model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 20 -130 0 0 {name=l33 lab=vtop}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 20 -100 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 0 100 0 0 {name=NA2[63:0] model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 20 70 0 0 {name=l37 lab=outn}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 20 130 0 0 {name=l39 lab=vbot}
C {lab_pin.sym} 20 100 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} 200 -100 0 0 {name=NB1[63:0] model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 220 -130 0 0 {name=l41 lab=vtop}
C {lab_pin.sym} 180 -100 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 220 -70 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 220 -100 0 0 {name=l44 lab=vdd}
C {asap7/nfet.sym} 200 100 0 0 {name=NB2[63:0] model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 220 70 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 180 100 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 220 130 0 0 {name=l47 lab=vbot}
C {lab_pin.sym} 220 100 0 0 {name=l48 lab=vss}
T {switches 64 x nfin=8, L=20n: with full gate drive they carry over ten times the starve current, so the starve devices set each edge. Each moves a spacing by 0.04 to 0.05 deg/mV, so 64 instances (1.9 mV) leave it 0.1 deg} 0 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 -100 0 0 {name=NL1[15:0] model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 420 -130 0 0 {name=l49 lab=vtop}
C {lab_pin.sym} 380 -100 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 420 -70 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 420 -100 0 0 {name=l52 lab=vdd}
C {asap7/nfet.sym} 400 100 0 0 {name=NL2[15:0] model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 420 70 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 380 100 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 420 130 0 0 {name=l55 lab=vbot}
C {lab_pin.sym} 420 100 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 600 -100 0 0 {name=NL3[15:0] model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 620 -130 0 0 {name=l57 lab=vtop}
C {lab_pin.sym} 580 -100 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 620 -70 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 620 -100 0 0 {name=l60 lab=vdd}
C {asap7/nfet.sym} 600 100 0 0 {name=NL4[15:0] model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 620 70 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 580 100 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 620 130 0 0 {name=l63 lab=vbot}
C {lab_pin.sym} 620 100 0 0 {name=l64 lab=vss}
T {latch 16 x nfin=8, L=20n: holds outp and outn complementary, on the starved rails. 0.01 deg/mV a device, so 16 instances (3.75 mV) are plenty} 400 -160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 100 0 0 {name=NC1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 820 70 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 780 100 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 820 130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l68 lab=vss}
C {asap7/nfet.sym} 920 100 0 0 {name=NC2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 940 70 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 900 100 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 940 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 940 100 0 0 {name=l72 lab=vss}
T {power-down clamps nfin=1, L=20n: pd holds both outputs at vss, so a restart starts every stage from the same state as at power-up. Without them the floating outputs keep the common-mode latched levels through power-down, and the nominal ring at ff_cold came back latched} 800 160 0 0 0.2 0.2 {}
