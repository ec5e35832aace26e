v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vctrl hold switch: a switched divider from vdd to vss with its tap on vctrl} 0 -220 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=hold}
C {ipin.sym} -300 160 0 0 {name=p5 lab=pd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {input NAND of hold and pd_b, nfin=4: light, so hold sees little more than the P-gate driver} 80 -70 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 0 0 0 {name=N1 model=pmos_lvt L=20n nfin=4}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=hold}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=release}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 280 0 0 0 {name=N2 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=release}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=hold}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=release_stack}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=vss}
T {P-gate driver, a NAND like the input stage, nfin=20 up and 8 down: its rise opens both P switches at release, together with the N switches} 80 130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 200 0 0 {name=N3 model=pmos_lvt L=20n nfin=20}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 80 200 0 1 {name=l10 lab=hold}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=p_gate}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vdd}
C {asap7/nfet.sym} 280 200 0 0 {name=N4 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 300 170 0 0 {name=l13 lab=p_gate}
C {lab_pin.sym} 260 200 0 1 {name=l14 lab=hold}
C {lab_pin.sym} 300 230 0 0 {name=l15 lab=p_stack}
C {lab_pin.sym} 300 200 0 0 {name=l16 lab=vss}
T {N-gate driver, nfin=8 up and 16 down: one stage later than the P-gate driver, so its fall is sized to match} 80 330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 400 0 0 {name=N5 model=pmos_lvt L=20n nfin=8}
C {lab_pin.sym} 120 370 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 400 0 1 {name=l18 lab=release}
C {lab_pin.sym} 120 430 0 0 {name=l19 lab=n_gate}
C {lab_pin.sym} 120 400 0 0 {name=l20 lab=vdd}
C {asap7/nfet.sym} 280 400 0 0 {name=N6 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 300 370 0 0 {name=l21 lab=n_gate}
C {lab_pin.sym} 260 400 0 1 {name=l22 lab=release}
C {lab_pin.sym} 300 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l24 lab=vss}
T {P switches, 2 x nfin=720 in series: about 10 Ohm each at tt, small beside R1 so the tap follows vdd} 80 530 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 600 0 0 {name=N7 model=pmos_lvt L=20n nfin=720}
C {lab_pin.sym} 120 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 80 600 0 1 {name=l26 lab=p_gate}
C {lab_pin.sym} 120 630 0 0 {name=l27 lab=p_middle}
C {lab_pin.sym} 120 600 0 0 {name=l28 lab=vdd}
C {asap7/pfet.sym} 280 600 0 0 {name=N8 model=pmos_lvt L=20n nfin=720}
C {lab_pin.sym} 300 570 0 0 {name=l29 lab=p_middle}
C {lab_pin.sym} 260 600 0 1 {name=l30 lab=p_gate}
C {lab_pin.sym} 300 630 0 0 {name=l31 lab=p_leg}
C {lab_pin.sym} 300 600 0 0 {name=l32 lab=vdd}
T {R1 50, R2 42: tap at 0.46 vdd, and a source resistance that brings vctrl within 2 mV in 144 ns} 80 730 0 0 0.2 0.2 {}
C {asap7/res.sym} 100 800 0 0 {name=R1 value="\{50*rscale\}"}
C {lab_pin.sym} 100 770 0 0 {name=l33 lab=p_leg}
C {lab_pin.sym} 100 830 0 0 {name=l34 lab=vctrl}
C {asap7/res.sym} 280 800 0 0 {name=R2 value="\{42*rscale\}"}
C {lab_pin.sym} 280 770 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 280 830 0 0 {name=l36 lab=n_leg}
T {N switches, 2 x nfin=560 in series: about 9 Ohm each at tt} 80 930 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 1000 0 0 {name=N9 model=nmos_lvt L=20n nfin=560}
C {lab_pin.sym} 120 970 0 0 {name=l37 lab=n_leg}
C {lab_pin.sym} 80 1000 0 1 {name=l38 lab=n_gate}
C {lab_pin.sym} 120 1030 0 0 {name=l39 lab=n_middle}
C {lab_pin.sym} 120 1000 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 280 1000 0 0 {name=N10 model=nmos_lvt L=20n nfin=560}
C {lab_pin.sym} 300 970 0 0 {name=l41 lab=n_middle}
C {lab_pin.sym} 260 1000 0 1 {name=l42 lab=n_gate}
C {lab_pin.sym} 300 1030 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 300 1000 0 0 {name=l44 lab=vss}
T {ties, nfin=2: released, each middle node goes to the far rail and the inner switch leaks almost nothing into vctrl} 80 1130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 1200 0 0 {name=N11 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 120 1170 0 0 {name=l45 lab=p_middle}
C {lab_pin.sym} 80 1200 0 1 {name=l46 lab=p_gate}
C {lab_pin.sym} 120 1230 0 0 {name=l47 lab=p_tie}
C {lab_pin.sym} 120 1200 0 0 {name=l48 lab=vss}
C {asap7/pfet.sym} 280 1200 0 0 {name=N12 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 300 1170 0 0 {name=l49 lab=n_tie}
C {lab_pin.sym} 260 1200 0 1 {name=l50 lab=n_gate}
C {lab_pin.sym} 300 1230 0 0 {name=l51 lab=n_middle}
C {lab_pin.sym} 300 1200 0 0 {name=l52 lab=vdd}
T {power-down: pd high forces both legs open whatever hold does, and turns the ties off so that each leg leaks through two off switches in series} 80 1330 0 0 0.2 0.2 {}
T {pd inverter, nfin=2} 80 1370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 1400 0 0 {name=N13 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 120 1370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 80 1400 0 1 {name=l54 lab=pd}
C {lab_pin.sym} 120 1430 0 0 {name=l55 lab=pd_b}
C {lab_pin.sym} 120 1400 0 0 {name=l56 lab=vdd}
C {asap7/nfet.sym} 280 1400 0 0 {name=N14 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 300 1370 0 0 {name=l57 lab=pd_b}
C {lab_pin.sym} 260 1400 0 1 {name=l58 lab=pd}
C {lab_pin.sym} 300 1430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 300 1400 0 0 {name=l60 lab=vss}
T {NAND inputs on pd_b: pull-ups of nfin=2 only hold release and p_gate high in power-down; pull-downs twice N2 and N4, so the drivers keep their strength} 80 1570 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 1600 0 0 {name=N15 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 120 1570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 80 1600 0 1 {name=l62 lab=pd_b}
C {lab_pin.sym} 120 1630 0 0 {name=l63 lab=release}
C {lab_pin.sym} 120 1600 0 0 {name=l64 lab=vdd}
C {asap7/nfet.sym} 280 1600 0 0 {name=N16 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 300 1570 0 0 {name=l65 lab=release_stack}
C {lab_pin.sym} 260 1600 0 1 {name=l66 lab=pd_b}
C {lab_pin.sym} 300 1630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 300 1600 0 0 {name=l68 lab=vss}
C {asap7/pfet.sym} 460 1600 0 0 {name=N17 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 480 1570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 440 1600 0 1 {name=l70 lab=pd_b}
C {lab_pin.sym} 480 1630 0 0 {name=l71 lab=p_gate}
C {lab_pin.sym} 480 1600 0 0 {name=l72 lab=vdd}
C {asap7/nfet.sym} 640 1600 0 0 {name=N18 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 660 1570 0 0 {name=l73 lab=p_stack}
C {lab_pin.sym} 620 1600 0 1 {name=l74 lab=pd_b}
C {lab_pin.sym} 660 1630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 660 1600 0 0 {name=l76 lab=vss}
T {tie gates, nfin=2: on while running, off in power-down} 80 1770 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 1800 0 0 {name=N19 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 120 1770 0 0 {name=l77 lab=p_tie}
C {lab_pin.sym} 80 1800 0 1 {name=l78 lab=pd_b}
C {lab_pin.sym} 120 1830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 120 1800 0 0 {name=l80 lab=vss}
C {asap7/pfet.sym} 280 1800 0 0 {name=N20 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 300 1770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 260 1800 0 1 {name=l82 lab=pd}
C {lab_pin.sym} 300 1830 0 0 {name=l83 lab=n_tie}
C {lab_pin.sym} 300 1800 0 0 {name=l84 lab=vdd}
