v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swallow mode decode, mc low while the counter state is swallowed} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 -480 0 0 {name=p1 lab=s0}
C {ipin.sym} -240 -420 0 0 {name=p2 lab=s1}
C {ipin.sym} -240 -360 0 0 {name=p3 lab=s2}
C {ipin.sym} -240 -300 0 0 {name=p4 lab=q0}
C {ipin.sym} -240 -240 0 0 {name=p5 lab=q0b}
C {ipin.sym} -240 -180 0 0 {name=p6 lab=q1b}
C {ipin.sym} -240 -120 0 0 {name=p7 lab=q2b}
C {opin.sym} -120 -40 0 0 {name=p8 lab=mc}
C {iopin.sym} -240 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -240 180 0 0 {name=p10 lab=vss}
C {asap7/nfet.sym} 0 120 0 0 {name=N1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=mc}
C {lab_pin.sym} 20 150 0 0 {name=l2 lab=n1}
C {lab_pin.sym} -20 120 0 0 {name=l3 lab=q1b}
C {lab_pin.sym} 20 120 0 0 {name=l4 lab=vss}
C {asap7/nfet.sym} 0 220 0 0 {name=N2 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 190 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 20 250 0 0 {name=l6 lab=n2}
C {lab_pin.sym} -20 220 0 0 {name=l7 lab=s0}
C {lab_pin.sym} 20 220 0 0 {name=l8 lab=vss}
C {asap7/nfet.sym} 0 320 0 0 {name=N3 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 20 350 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=q0}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 240 220 0 0 {name=N4 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 190 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 260 250 0 0 {name=l14 lab=n3}
C {lab_pin.sym} 220 220 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 260 220 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 240 320 0 0 {name=N5 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 290 0 0 {name=l17 lab=n3}
C {lab_pin.sym} 260 350 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l19 lab=q0b}
C {lab_pin.sym} 260 320 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 480 120 0 0 {name=N6 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 90 0 0 {name=l21 lab=mc}
C {lab_pin.sym} 500 150 0 0 {name=l22 lab=n4}
C {lab_pin.sym} 460 120 0 0 {name=l23 lab=s2}
C {lab_pin.sym} 500 120 0 0 {name=l24 lab=vss}
C {asap7/nfet.sym} 480 220 0 0 {name=N7 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 190 0 0 {name=l25 lab=n4}
C {lab_pin.sym} 500 250 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 460 220 0 0 {name=l27 lab=q0}
C {lab_pin.sym} 500 220 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 720 220 0 0 {name=N8 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 740 190 0 0 {name=l29 lab=n4}
C {lab_pin.sym} 740 250 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l31 lab=q2b}
C {lab_pin.sym} 740 220 0 0 {name=l32 lab=vss}
T {q1b (s0 q0 + s1 q0b) + s2 (q0 + q2b)} -40 0 0 0 0.2 0.2 {}
T {s0 swallows state 100, s1 states 000 and 001, s2 states 000 to 111} -40 420 0 0 0.2 0.2 {}
T {nfin=2: static, two prescaler periods to settle} -40 460 0 0 0.2 0.2 {}
T {pull-up, the dual network} -40 -420 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -360 0 0 {name=N9 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -390 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 -330 0 0 {name=l34 lab=p1}
C {lab_pin.sym} -20 -360 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 20 -360 0 0 {name=l36 lab=vdd}
C {asap7/pfet.sym} 0 -260 0 0 {name=N10 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -290 0 0 {name=l37 lab=p1}
C {lab_pin.sym} 20 -230 0 0 {name=l38 lab=mc}
C {lab_pin.sym} -20 -260 0 0 {name=l39 lab=q1b}
C {lab_pin.sym} 20 -260 0 0 {name=l40 lab=vdd}
C {asap7/pfet.sym} 240 -360 0 0 {name=N11 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 -390 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 260 -330 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 220 -360 0 0 {name=l43 lab=q0}
C {lab_pin.sym} 260 -360 0 0 {name=l44 lab=vdd}
C {asap7/pfet.sym} 240 -260 0 0 {name=N12 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 -290 0 0 {name=l45 lab=p2}
C {lab_pin.sym} 260 -230 0 0 {name=l46 lab=p1}
C {lab_pin.sym} 220 -260 0 0 {name=l47 lab=q2b}
C {lab_pin.sym} 260 -260 0 0 {name=l48 lab=vdd}
C {asap7/pfet.sym} 480 -260 0 0 {name=N13 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 -290 0 0 {name=l49 lab=p1}
C {lab_pin.sym} 500 -230 0 0 {name=l50 lab=p3}
C {lab_pin.sym} 460 -260 0 0 {name=l51 lab=s0}
C {lab_pin.sym} 500 -260 0 0 {name=l52 lab=vdd}
C {asap7/pfet.sym} 480 -160 0 0 {name=N14 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 -190 0 0 {name=l53 lab=p3}
C {lab_pin.sym} 500 -130 0 0 {name=l54 lab=mc}
C {lab_pin.sym} 460 -160 0 0 {name=l55 lab=s1}
C {lab_pin.sym} 500 -160 0 0 {name=l56 lab=vdd}
C {asap7/pfet.sym} 720 -260 0 0 {name=N15 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 740 -290 0 0 {name=l57 lab=p1}
C {lab_pin.sym} 740 -230 0 0 {name=l58 lab=p3}
C {lab_pin.sym} 700 -260 0 0 {name=l59 lab=q0}
C {lab_pin.sym} 740 -260 0 0 {name=l60 lab=vdd}
C {asap7/pfet.sym} 720 -160 0 0 {name=N16 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 740 -190 0 0 {name=l61 lab=p3}
C {lab_pin.sym} 740 -130 0 0 {name=l62 lab=mc}
C {lab_pin.sym} 700 -160 0 0 {name=l63 lab=q0b}
C {lab_pin.sym} 740 -160 0 0 {name=l64 lab=vdd}
