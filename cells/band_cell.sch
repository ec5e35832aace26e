v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4-bit switched-capacitor band bank} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=node}
C {ipin.sym} -400 80 0 0 {name=p2 lab=b0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=b1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=b2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=b3}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {asap7/capa.sym} 0 -60 0 0 {name=C0 value="\{8f*cscale\}"}
C {lab_pin.sym} 0 -90 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=x0}
C {asap7/nfet.sym} -20 60 0 0 {name=N0 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=x0}
C {lab_pin.sym} -40 60 0 0 {name=l4 lab=b0}
C {lab_pin.sym} 0 90 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 60 0 0 {name=l6 lab=vss}
C {asap7/capa.sym} 200 -60 0 0 {name=C1 value="\{16f*cscale\}"}
C {lab_pin.sym} 200 -90 0 0 {name=l7 lab=node}
C {lab_pin.sym} 200 -30 0 0 {name=l8 lab=x1}
C {asap7/nfet.sym} 180 60 0 0 {name=N1 model=nmos_lvt L=20n nfin=64}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 160 60 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 200 90 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 200 60 0 0 {name=l12 lab=vss}
C {asap7/capa.sym} 400 -60 0 0 {name=C2 value="\{32f*cscale\}"}
C {lab_pin.sym} 400 -90 0 0 {name=l13 lab=node}
C {lab_pin.sym} 400 -30 0 0 {name=l14 lab=x2}
C {asap7/nfet.sym} 380 60 0 0 {name=N2 model=nmos_lvt L=20n nfin=128}
C {lab_pin.sym} 400 30 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 360 60 0 0 {name=l16 lab=b2}
C {lab_pin.sym} 400 90 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 400 60 0 0 {name=l18 lab=vss}
C {asap7/capa.sym} 600 -60 0 0 {name=C3 value="\{64f*cscale\}"}
C {lab_pin.sym} 600 -90 0 0 {name=l19 lab=node}
C {lab_pin.sym} 600 -30 0 0 {name=l20 lab=x3}
C {asap7/nfet.sym} 580 60 0 0 {name=N3 model=nmos_lvt L=20n nfin=256}
C {lab_pin.sym} 600 30 0 0 {name=l21 lab=x3}
C {lab_pin.sym} 560 60 0 0 {name=l22 lab=b3}
C {lab_pin.sym} 600 90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 600 60 0 0 {name=l24 lab=vss}
T {binary, unit 8 fF so the slowest band reaches 3.0 GHz with passives at 0.85 (hot, 2.83 GHz at ss)} 0 -140 0 0 0.2 0.2 {}
T {4 fins a fF, every bit the same RC. Off-state drain capacitance slows band 0, and 16 fins a fF left it at 3.95 GHz with passives at 1.15 (cold ff)} 0 -170 0 0 0.2 0.2 {}
