v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y = not(a1 and a2 or b)} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 -120 0 0 {name=p1 lab=a1}
C {ipin.sym} -240 -60 0 0 {name=p2 lab=a2}
C {ipin.sym} -240 0 0 0 {name=p3 lab=b}
C {opin.sym} -120 60 0 0 {name=p4 lab=y}
C {iopin.sym} -240 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -240 180 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 -160 0 0 {name=N1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=m}
C {lab_pin.sym} -20 -160 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 0 -60 0 0 {name=N2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=m}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=y}
C {lab_pin.sym} -20 -60 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vdd}
C {asap7/pfet.sym} 240 -60 0 0 {name=N3 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 260 -90 0 0 {name=l9 lab=m}
C {lab_pin.sym} 260 -30 0 0 {name=l10 lab=y}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=a2}
C {lab_pin.sym} 260 -60 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 480 40 0 0 {name=N4 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 10 0 0 {name=l13 lab=y}
C {lab_pin.sym} 500 70 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 460 40 0 0 {name=l15 lab=b}
C {lab_pin.sym} 500 40 0 0 {name=l16 lab=vss}
C {asap7/nfet.sym} 720 40 0 0 {name=N5 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 740 10 0 0 {name=l17 lab=y}
C {lab_pin.sym} 740 70 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 700 40 0 0 {name=l19 lab=a1}
C {lab_pin.sym} 740 40 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 720 140 0 0 {name=N6 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 740 110 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 740 170 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 700 140 0 0 {name=l23 lab=a2}
C {lab_pin.sym} 740 140 0 0 {name=l24 lab=vss}
T {nfin=2: static, two prescaler periods to settle} -40 280 0 0 0.2 0.2 {}
