v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter} 0 -160 0 0 0.3 0.3 {}
T {sized for 8 to 14 MHz with Kvco 4.8 to 6.9 GHz/V} 0 -120 0 0 0.2 0.2 {}
T {R 1.6k, C1 40p: zero near 2.5 MHz} 0 -90 0 0 0.2 0.2 {}
T {C2 2p: ripple pole near 52 MHz} 200 -90 0 0 0.2 0.2 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {asap7/res.sym} 0 0 0 0 {name=R1 value="\{1.6k*rscale\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=c1_top}
C {asap7/capa.sym} 0 100 0 0 {name=C1 value="\{40p*cscale\}"}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=c1_top}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=vss}
C {asap7/capa.sym} 200 50 0 0 {name=C2 value="\{2p*cscale\}"}
C {lab_pin.sym} 200 20 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 200 80 0 0 {name=l6 lab=vss}
