v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quadrature buffer with delay and duty trim} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -160 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 0 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 40 0 0 {name=p7 lab=t4}
C {ipin.sym} -400 80 0 0 {name=p8 lab=t5}
C {ipin.sym} -400 120 0 0 {name=p9 lab=t6}
C {ipin.sym} -400 140 0 0 {name=p15 lab=t7}
C {ipin.sym} -400 160 0 0 {name=p10 lab=d0}
C {ipin.sym} -400 200 0 0 {name=p11 lab=d1}
C {ipin.sym} -400 240 0 0 {name=p12 lab=d2}
C {iopin.sym} -400 280 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p14 lab=vss}
C {asap7/pfet.sym} 0 -60 0 0 {name=N1[15:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=inner}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 0 60 0 0 {name=N2[15:0] model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=inner}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {first stage 16 / 16 instances of nfin=1, L=20n, the same ring node load as tap_buffer. The ring's edge is slow (about 70 ps 20-80 %), so each type moves its edge by 0.13 ps/mV (0.19 deg/mV at 4 GHz), and 16 instances hold that to 0.5 ps. The 32 fins add about 2.5 % to the 1280 gate fins of the ring stages on the node} -40 120 0 0 0.2 0.2 {}
C {asap7/capa.sym} 260 -20 0 0 {name=C1 value="\{0.180f*cscale\}"}
C {lab_pin.sym} 260 -50 0 0 {name=l9 lab=inner}
C {lab_pin.sym} 260 10 0 0 {name=l10 lab=trim0}
C {asap7/nfet.sym} 200 100 0 0 {name=N3 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 220 70 0 0 {name=l11 lab=trim0}
C {lab_pin.sym} 180 100 0 0 {name=l12 lab=t0}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=vss}
C {asap7/capa.sym} 420 -20 0 0 {name=C2 value="\{0.284f*cscale\}"}
C {lab_pin.sym} 420 -50 0 0 {name=l15 lab=inner}
C {lab_pin.sym} 420 10 0 0 {name=l16 lab=trim1}
C {asap7/nfet.sym} 360 100 0 0 {name=N4 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 380 70 0 0 {name=l17 lab=trim1}
C {lab_pin.sym} 340 100 0 0 {name=l18 lab=t1}
C {lab_pin.sym} 380 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l20 lab=vss}
C {asap7/capa.sym} 580 -20 0 0 {name=C3 value="\{0.466f*cscale\}"}
C {lab_pin.sym} 580 -50 0 0 {name=l21 lab=inner}
C {lab_pin.sym} 580 10 0 0 {name=l22 lab=trim2}
C {asap7/nfet.sym} 520 100 0 0 {name=N5 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 540 70 0 0 {name=l23 lab=trim2}
C {lab_pin.sym} 500 100 0 0 {name=l24 lab=t2}
C {lab_pin.sym} 540 130 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 540 100 0 0 {name=l26 lab=vss}
C {asap7/capa.sym} 740 -20 0 0 {name=C4 value="\{0.803f*cscale\}"}
C {lab_pin.sym} 740 -50 0 0 {name=l27 lab=inner}
C {lab_pin.sym} 740 10 0 0 {name=l28 lab=trim3}
C {asap7/nfet.sym} 680 100 0 0 {name=N6 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 700 70 0 0 {name=l29 lab=trim3}
C {lab_pin.sym} 660 100 0 0 {name=l30 lab=t3}
C {lab_pin.sym} 700 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 700 100 0 0 {name=l32 lab=vss}
C {asap7/capa.sym} 900 -20 0 0 {name=C5 value="\{1.49f*cscale\}"}
C {lab_pin.sym} 900 -50 0 0 {name=l33 lab=inner}
C {lab_pin.sym} 900 10 0 0 {name=l34 lab=trim4}
C {asap7/nfet.sym} 840 100 0 0 {name=N7 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 860 70 0 0 {name=l35 lab=trim4}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=t4}
C {lab_pin.sym} 860 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 860 100 0 0 {name=l38 lab=vss}
C {asap7/capa.sym} 1060 -20 0 0 {name=C6 value="\{2.88f*cscale\}"}
C {lab_pin.sym} 1060 -50 0 0 {name=l39 lab=inner}
C {lab_pin.sym} 1060 10 0 0 {name=l40 lab=trim5}
C {asap7/nfet.sym} 1000 100 0 0 {name=N8 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 1020 70 0 0 {name=l41 lab=trim5}
C {lab_pin.sym} 980 100 0 0 {name=l42 lab=t5}
C {lab_pin.sym} 1020 130 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l44 lab=vss}
C {asap7/capa.sym} 1220 -20 0 0 {name=C7 value="\{5.65f*cscale\}"}
C {lab_pin.sym} 1220 -50 0 0 {name=l45 lab=inner}
C {lab_pin.sym} 1220 10 0 0 {name=l46 lab=trim6}
C {asap7/nfet.sym} 1160 100 0 0 {name=N9 model=nmos_lvt L=20n nfin=64}
C {lab_pin.sym} 1180 70 0 0 {name=l47 lab=trim6}
C {lab_pin.sym} 1140 100 0 0 {name=l48 lab=t6}
C {lab_pin.sym} 1180 130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l50 lab=vss}
C {asap7/capa.sym} 1380 -20 0 0 {name=C30 value="\{11.3f*cscale\}"}
C {lab_pin.sym} 1380 -50 0 0 {name=l300 lab=inner}
C {lab_pin.sym} 1380 10 0 0 {name=l301 lab=trim7}
C {asap7/nfet.sym} 1320 100 0 0 {name=N30 model=nmos_lvt L=20n nfin=128}
C {lab_pin.sym} 1340 70 0 0 {name=l302 lab=trim7}
C {lab_pin.sym} 1300 100 0 0 {name=l303 lab=t7}
C {lab_pin.sym} 1340 130 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 1340 100 0 0 {name=l305 lab=vss}
T {delay trim: series caps sized for equal carry steps with the 0.15 fF wire load on each trim node, switches 8 to 64 fins} 200 220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 -400 0 0 {name=N10[23:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 220 -430 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l52 lab=inner}
C {lab_pin.sym} 220 -370 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 220 -400 0 0 {name=l54 lab=vdd}
C {asap7/nfet.sym} 200 -280 0 0 {name=N11[47:0] model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 220 -310 0 0 {name=l55 lab=mid}
C {lab_pin.sym} 180 -280 0 0 {name=l56 lab=inner}
C {lab_pin.sym} 220 -250 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 220 -280 0 0 {name=l58 lab=vss}
T {second stage 24 / 48 instances of nfin=1: 0.032 and 0.043 ps/mV, so about 0.1 ps each. The pull-up sets the late end of the duty trim} 160 -220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 -520 0 0 {name=N12[7:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 420 -550 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 380 -520 0 0 {name=l60 lab=d0}
C {lab_pin.sym} 420 -490 0 0 {name=l61 lab=leg0}
C {lab_pin.sym} 420 -520 0 0 {name=l62 lab=vdd}
C {asap7/pfet.sym} 400 -400 0 0 {name=N13[7:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 420 -430 0 0 {name=l63 lab=leg0}
C {lab_pin.sym} 380 -400 0 0 {name=l64 lab=inner}
C {lab_pin.sym} 420 -370 0 0 {name=l65 lab=mid}
C {lab_pin.sym} 420 -400 0 0 {name=l66 lab=vdd}
C {asap7/pfet.sym} 600 -520 0 0 {name=N14[15:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 620 -550 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 580 -520 0 0 {name=l68 lab=d1}
C {lab_pin.sym} 620 -490 0 0 {name=l69 lab=leg1}
C {lab_pin.sym} 620 -520 0 0 {name=l70 lab=vdd}
C {asap7/pfet.sym} 600 -400 0 0 {name=N15[15:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 620 -430 0 0 {name=l71 lab=leg1}
C {lab_pin.sym} 580 -400 0 0 {name=l72 lab=inner}
C {lab_pin.sym} 620 -370 0 0 {name=l73 lab=mid}
C {lab_pin.sym} 620 -400 0 0 {name=l74 lab=vdd}
C {asap7/pfet.sym} 800 -520 0 0 {name=N16[47:0] model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 820 -550 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 780 -520 0 0 {name=l76 lab=d2}
C {lab_pin.sym} 820 -490 0 0 {name=l77 lab=leg2}
C {lab_pin.sym} 820 -520 0 0 {name=l78 lab=vdd}
C {asap7/pfet.sym} 800 -400 0 0 {name=N17[47:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 820 -430 0 0 {name=l79 lab=leg2}
C {lab_pin.sym} 780 -400 0 0 {name=l80 lab=inner}
C {lab_pin.sym} 820 -370 0 0 {name=l81 lab=mid}
C {lab_pin.sym} 820 -400 0 0 {name=l82 lab=vdd}
T {duty legs, enable L=40n on the vdd side so the code never changes the load on mid} 400 -340 0 0 0.2 0.2 {}
T {legs 8, 16 and 48 instances of nfin=1 (0.012 ps/mV). The MSB leg is 48, not 32, to centre the range on the mid code} 400 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 -400 0 0 {name=N18[27:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1120 -430 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1080 -400 0 0 {name=l84 lab=mid}
C {lab_pin.sym} 1120 -370 0 0 {name=l85 lab=out}
C {lab_pin.sym} 1120 -400 0 0 {name=l86 lab=vdd}
C {asap7/nfet.sym} 1100 -280 0 0 {name=N19[23:0] model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 1120 -310 0 0 {name=l87 lab=out}
C {lab_pin.sym} 1080 -280 0 0 {name=l88 lab=mid}
C {lab_pin.sym} 1120 -250 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1120 -280 0 0 {name=l90 lab=vss}
T {driver 28 / 24 instances of nfin=1 into 20 fF: 0.030 and 0.042 ps/mV on mid's edge} 1060 -220 0 0 0.2 0.2 {}
C {asap7/capa.sym} 960 -240 0 0 {name=C8 value="\{20f*cscale\}"}
C {lab_pin.sym} 960 -270 0 0 {name=l91 lab=mid}
C {lab_pin.sym} 960 -210 0 0 {name=l92 lab=vss}
T {20 fF on mid keeps its edge as slow as with the old 3 / 6 fin stage. Without it the duty legs span only +-0.8 %} 900 -180 0 0 0.2 0.2 {}
