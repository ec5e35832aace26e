v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap buffer} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=in}
C {opin.sym} -400 -60 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1 model=pmos_lvt L=20n nfin=16}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=inner}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=inner}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {nfin=16 / 16, L=20n: the same ring node load as qbuf's first stage. Single devices, since only the divider's delay sees their offset} -40 120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 -60 0 0 {name=N3 model=pmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=inner}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 220 -60 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 200 60 0 0 {name=N4 model=nmos_lvt L=20n nfin=3}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=inner}
C {lab_pin.sym} 220 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l16 lab=vss}
T {drives the divider input} 160 120 0 0 0.2 0.2 {}
