v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop, positive edge} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 -120 0 0 {name=p1 lab=d}
C {ipin.sym} -240 -60 0 0 {name=p2 lab=clk}
C {opin.sym} -120 0 0 0 {name=p3 lab=q}
C {opin.sym} -120 60 0 0 {name=p4 lab=qb}
C {iopin.sym} -240 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -240 180 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 -160 0 0 {name=N1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=a}
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 0 -60 0 0 {name=N2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=x}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 0 40 0 0 {name=N3 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 40 0 0 {name=l11 lab=d}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=vss}
T {input latch, open while clk is low} -40 -240 0 0 0.2 0.2 {}
T {nfin=2, L=20n throughout: switching devices, every node under 1 fF} -40 180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 240 -160 0 0 {name=N4 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 -190 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 260 -130 0 0 {name=l14 lab=y}
C {lab_pin.sym} 220 -160 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 260 -160 0 0 {name=l16 lab=vdd}
C {asap7/nfet.sym} 240 -60 0 0 {name=N5 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 -90 0 0 {name=l17 lab=y}
C {lab_pin.sym} 260 -30 0 0 {name=l18 lab=b}
C {lab_pin.sym} 220 -60 0 0 {name=l19 lab=x}
C {lab_pin.sym} 260 -60 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 240 40 0 0 {name=N6 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 10 0 0 {name=l21 lab=b}
C {lab_pin.sym} 260 70 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 260 40 0 0 {name=l24 lab=vss}
T {precharged while clk is low, evaluates on its rise} 200 -240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 -160 0 0 {name=N7 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 -190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 500 -130 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 460 -160 0 0 {name=l27 lab=y}
C {lab_pin.sym} 500 -160 0 0 {name=l28 lab=vdd}
C {asap7/nfet.sym} 480 -60 0 0 {name=N8 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 -90 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 500 -30 0 0 {name=l30 lab=c}
C {lab_pin.sym} 460 -60 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 500 -60 0 0 {name=l32 lab=vss}
C {asap7/nfet.sym} 480 40 0 0 {name=N9 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 10 0 0 {name=l33 lab=c}
C {lab_pin.sym} 500 70 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 460 40 0 0 {name=l35 lab=y}
C {lab_pin.sym} 500 40 0 0 {name=l36 lab=vss}
T {output latch} 440 -240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 720 -160 0 0 {name=N10 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 740 -190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 740 -130 0 0 {name=l38 lab=q}
C {lab_pin.sym} 700 -160 0 0 {name=l39 lab=qb}
C {lab_pin.sym} 740 -160 0 0 {name=l40 lab=vdd}
C {asap7/nfet.sym} 720 -60 0 0 {name=N11 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 740 -90 0 0 {name=l41 lab=q}
C {lab_pin.sym} 740 -30 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 700 -60 0 0 {name=l43 lab=qb}
C {lab_pin.sym} 740 -60 0 0 {name=l44 lab=vss}
T {q buffer, also drives fb (2 fF) from the last counter bit} 680 -240 0 0 0.2 0.2 {}
