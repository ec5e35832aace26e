v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-mode detector and kicker for the ring's latched states} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=ph0}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ph4}
C {iopin.sym} -400 120 0 0 {name=p3 lab=ph1}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=NDP1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=nd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet.sym} 160 0 0 0 {name=NDP2 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 180 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=ph4}
C {lab_pin.sym} 180 30 0 0 {name=l7 lab=nd}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet.sym} 320 0 0 0 {name=NDN1 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 340 -30 0 0 {name=l9 lab=nd}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=ph0}
C {lab_pin.sym} 340 30 0 0 {name=l11 lab=sa}
C {lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {asap7/nfet.sym} 480 0 0 0 {name=NDN2 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 500 -30 0 0 {name=l13 lab=sa}
C {lab_pin.sym} 460 0 0 0 {name=l14 lab=ph4}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=NRP1 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ph0}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
C {asap7/pfet.sym} 160 200 0 0 {name=NRP2 model=pmos_lvt L=20n nfin=2}
C {lab_pin.sym} 180 170 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 140 200 0 0 {name=l22 lab=ph4}
C {lab_pin.sym} 180 230 0 0 {name=l23 lab=nr}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=vdd}
C {asap7/nfet.sym} 320 200 0 0 {name=NRN1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 340 170 0 0 {name=l25 lab=nr}
C {lab_pin.sym} 300 200 0 0 {name=l26 lab=ph0}
C {lab_pin.sym} 340 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l28 lab=vss}
C {asap7/nfet.sym} 480 200 0 0 {name=NRN2 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 500 170 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 460 200 0 0 {name=l30 lab=ph4}
C {lab_pin.sym} 500 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=vss}
C {asap7/pfet.sym} 0 400 0 0 {name=NIP1 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=fa}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=ka}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
C {asap7/nfet.sym} 160 400 0 0 {name=NIN1 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 180 370 0 0 {name=l37 lab=ka}
C {lab_pin.sym} 140 400 0 0 {name=l38 lab=fa}
C {lab_pin.sym} 180 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l40 lab=vss}
C {asap7/nfet.sym} 320 400 0 0 {name=NKA model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 340 370 0 0 {name=l41 lab=ph0}
C {lab_pin.sym} 300 400 0 0 {name=l42 lab=ka}
C {lab_pin.sym} 340 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 340 400 0 0 {name=l44 lab=vss}
C {asap7/nfet.sym} 480 400 0 0 {name=NKB model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 500 370 0 0 {name=l45 lab=ph1}
C {lab_pin.sym} 460 400 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 500 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l48 lab=vss}
C {asap7/res.sym} 0 1000 0 0 {name=RA value="\{100k*rscale\}"}
C {lab_pin.sym} 0 970 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 0 1030 0 0 {name=l50 lab=fa}
C {asap7/capa.sym} 160 1000 0 0 {name=CA value="\{10f*cscale\}"}
C {lab_pin.sym} 160 970 0 0 {name=l51 lab=fa}
C {lab_pin.sym} 160 1030 0 0 {name=l52 lab=vss}
C {asap7/res.sym} 320 1000 0 0 {name=RB value="\{100k*rscale\}"}
C {lab_pin.sym} 320 970 0 0 {name=l53 lab=nr}
C {lab_pin.sym} 320 1030 0 0 {name=l54 lab=fb}
C {asap7/capa.sym} 480 1000 0 0 {name=CB value="\{10f*cscale\}"}
C {lab_pin.sym} 480 970 0 0 {name=l55 lab=fb}
C {lab_pin.sym} 480 1030 0 0 {name=l56 lab=vss}
T {NAND of ph0 and ph4, NMOS nfin=2 against PMOS nfin=1: nd falls only while both are high, which in normal running happens only at a crossing} 0 -120 0 0 0.2 0.2 {}
T {NOR of ph0 and ph4, PMOS nfin=2 against NMOS nfin=1: nr rises only while both are low} 0 80 0 0 0.2 0.2 {}
T {100 kOhm and 10 fF, about 1 ns: a crossing moves fa or fb by a few mV, while a latched state takes fa below the inverter's threshold or fb above NKB's} 0 900 0 0 0.2 0.2 {}
T {kick NMOS nfin=32: NKA pulls ph0 down while ph0 and ph4 rest high, NKB pulls ph1 down while they rest low, until the stage latches take over. At ss_hot nfin=4 on ph0 moved it by only 48 mV, and nfin=8 on ph0 and ph4 by 66 mV, without leaving the state. Off in normal running} 0 520 0 0 0.2 0.2 {}
