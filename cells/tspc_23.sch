v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-2/3, mc low selects 3} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 -120 0 0 {name=p1 lab=clk}
C {ipin.sym} -240 -60 0 0 {name=p2 lab=mc}
C {opin.sym} -120 0 0 0 {name=p3 lab=out}
C {iopin.sym} -240 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -240 180 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -160 0 0 {name=N1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=a1}
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=u}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 0 -60 0 0 {name=N2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=a2}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=v}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vdd}
C {asap7/pfet.sym} 0 40 0 0 {name=N3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=a2}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=xu}
C {lab_pin.sym} -20 40 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 0 140 0 0 {name=N4 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 110 0 0 {name=l13 lab=xu}
C {lab_pin.sym} 20 170 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 140 0 0 {name=l15 lab=u}
C {lab_pin.sym} 20 140 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 0 240 0 0 {name=N5 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 210 0 0 {name=l17 lab=xu}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l19 lab=v}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vss}
T {u next = NOR(u, v), folded into the input latch} -40 -240 0 0 0.2 0.2 {}
T {nfin=2, L=20n: switching devices, every node under 1 fF} -40 380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 240 -160 0 0 {name=N6 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 -190 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 260 -130 0 0 {name=l22 lab=yu}
C {lab_pin.sym} 220 -160 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 260 -160 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 240 -60 0 0 {name=N7 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 -90 0 0 {name=l25 lab=yu}
C {lab_pin.sym} 260 -30 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 220 -60 0 0 {name=l27 lab=xu}
C {lab_pin.sym} 260 -60 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 240 40 0 0 {name=N8 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 10 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 260 70 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 260 40 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 480 -160 0 0 {name=N9 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 -190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 500 -130 0 0 {name=l34 lab=u}
C {lab_pin.sym} 460 -160 0 0 {name=l35 lab=yu}
C {lab_pin.sym} 500 -160 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 480 -60 0 0 {name=N10 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 -90 0 0 {name=l37 lab=u}
C {lab_pin.sym} 500 -30 0 0 {name=l38 lab=c1}
C {lab_pin.sym} 460 -60 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 500 -60 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 480 40 0 0 {name=N11 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 10 0 0 {name=l41 lab=c1}
C {lab_pin.sym} 500 70 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 460 40 0 0 {name=l43 lab=yu}
C {lab_pin.sym} 500 40 0 0 {name=l44 lab=vss}
C {asap7/pfet.sym} 720 -160 0 0 {name=N12 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 740 -190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 740 -130 0 0 {name=l46 lab=out}
C {lab_pin.sym} 700 -160 0 0 {name=l47 lab=u}
C {lab_pin.sym} 740 -160 0 0 {name=l48 lab=vdd}
C {asap7/nfet.sym} 720 -60 0 0 {name=N13 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 740 -90 0 0 {name=l49 lab=out}
C {lab_pin.sym} 740 -30 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 700 -60 0 0 {name=l51 lab=u}
C {lab_pin.sym} 740 -60 0 0 {name=l52 lab=vss}
T {out = not u, nfin=3: clocks three counter flops} 680 -240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 -160 0 0 {name=N14 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 980 -190 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 -130 0 0 {name=l54 lab=a3}
C {lab_pin.sym} 940 -160 0 0 {name=l55 lab=mc}
C {lab_pin.sym} 980 -160 0 0 {name=l56 lab=vdd}
C {asap7/pfet.sym} 960 -60 0 0 {name=N15 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 980 -90 0 0 {name=l57 lab=a3}
C {lab_pin.sym} 980 -30 0 0 {name=l58 lab=a4}
C {lab_pin.sym} 940 -60 0 0 {name=l59 lab=out}
C {lab_pin.sym} 980 -60 0 0 {name=l60 lab=vdd}
C {asap7/pfet.sym} 960 40 0 0 {name=N16 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 980 10 0 0 {name=l61 lab=a4}
C {lab_pin.sym} 980 70 0 0 {name=l62 lab=xv}
C {lab_pin.sym} 940 40 0 0 {name=l63 lab=clk}
C {lab_pin.sym} 980 40 0 0 {name=l64 lab=vdd}
C {asap7/nfet.sym} 960 140 0 0 {name=N17 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 980 110 0 0 {name=l65 lab=xv}
C {lab_pin.sym} 980 170 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 940 140 0 0 {name=l67 lab=mc}
C {lab_pin.sym} 980 140 0 0 {name=l68 lab=vss}
C {asap7/nfet.sym} 960 240 0 0 {name=N18 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 980 210 0 0 {name=l69 lab=xv}
C {lab_pin.sym} 980 270 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 940 240 0 0 {name=l71 lab=out}
C {lab_pin.sym} 980 240 0 0 {name=l72 lab=vss}
T {v next = NOR(mc, out): v is set only while mc is low} 920 -240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 -160 0 0 {name=N19 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1220 -190 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 -130 0 0 {name=l74 lab=yv}
C {lab_pin.sym} 1180 -160 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 1220 -160 0 0 {name=l76 lab=vdd}
C {asap7/nfet.sym} 1200 -60 0 0 {name=N20 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1220 -90 0 0 {name=l77 lab=yv}
C {lab_pin.sym} 1220 -30 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 1180 -60 0 0 {name=l79 lab=xv}
C {lab_pin.sym} 1220 -60 0 0 {name=l80 lab=vss}
C {asap7/nfet.sym} 1200 40 0 0 {name=N21 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1220 10 0 0 {name=l81 lab=b2}
C {lab_pin.sym} 1220 70 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1180 40 0 0 {name=l83 lab=clk}
C {lab_pin.sym} 1220 40 0 0 {name=l84 lab=vss}
C {asap7/pfet.sym} 1440 -160 0 0 {name=N22 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1460 -190 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1460 -130 0 0 {name=l86 lab=v}
C {lab_pin.sym} 1420 -160 0 0 {name=l87 lab=yv}
C {lab_pin.sym} 1460 -160 0 0 {name=l88 lab=vdd}
C {asap7/nfet.sym} 1440 -60 0 0 {name=N23 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1460 -90 0 0 {name=l89 lab=v}
C {lab_pin.sym} 1460 -30 0 0 {name=l90 lab=c2}
C {lab_pin.sym} 1420 -60 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 1460 -60 0 0 {name=l92 lab=vss}
C {asap7/nfet.sym} 1440 40 0 0 {name=N24 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1460 10 0 0 {name=l93 lab=c2}
C {lab_pin.sym} 1460 70 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1420 40 0 0 {name=l95 lab=yv}
C {lab_pin.sym} 1460 40 0 0 {name=l96 lab=vss}
