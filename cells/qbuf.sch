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
C {ipin.sym} -400 160 0 0 {name=p10 lab=t7}
C {ipin.sym} -400 200 0 0 {name=p11 lab=d0}
C {ipin.sym} -400 240 0 0 {name=p12 lab=d1}
C {ipin.sym} -400 280 0 0 {name=p13 lab=d2}
C {iopin.sym} -400 320 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p15 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1[15:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=drive}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage 16 / 16 instances of nfin=1, L=20n, the same ring node load as tap_buffer. Its offset still times both edges, so it stays in single-fin instances} -40 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 0 0 0 {name=N2[15:0] model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=drive}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {asap7/res.sym} 400 0 0 0 {name=R1 value="\{3000*rscale\}"}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=drive}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=inner}
T {delay trim RC: 3k into the switched caps on inner, so the range follows rscale*cscale rather than the devices} 360 60 0 0 0.2 0.2 {}
C {asap7/capa.sym} 600 0 0 0 {name=C10 value="\{0.1208f*cscale\}"}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=inner}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=trim0}
T {delay trim caps on the signal side, switches at vss (2 to 32 fins). Each cap solves C^2/(C+Cp) = 2^k x 0.052 fF with the 0.15 fF wire load} 560 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=N30 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=trim0}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=t0}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
C {asap7/capa.sym} 1000 0 0 0 {name=C11 value="\{0.1911f*cscale\}"}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=inner}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=trim1}
C {asap7/nfet.sym} 1200 0 0 0 {name=N31 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=trim1}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=t1}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=vss}
C {asap7/capa.sym} 1400 0 0 0 {name=C12 value="\{0.314f*cscale\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 lab=inner}
C {lab_pin.sym} 1400 30 0 0 {name=l24 lab=trim2}
C {asap7/nfet.sym} 1600 0 0 0 {name=N32 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l25 lab=trim2}
C {lab_pin.sym} 1620 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=vss}
C {asap7/capa.sym} 1800 0 0 0 {name=C13 value="\{0.5394f*cscale\}"}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=inner}
C {lab_pin.sym} 1800 30 0 0 {name=l30 lab=trim3}
C {asap7/nfet.sym} 2000 0 0 0 {name=N33 model=nmos_lvt L=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l31 lab=trim3}
C {lab_pin.sym} 2020 30 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l33 lab=t3}
C {lab_pin.sym} 2020 0 0 0 {name=l34 lab=vss}
C {asap7/capa.sym} 2200 0 0 0 {name=C14 value="\{0.9768f*cscale\}"}
C {lab_pin.sym} 2200 -30 0 0 {name=l35 lab=inner}
C {lab_pin.sym} 2200 30 0 0 {name=l36 lab=trim4}
C {asap7/nfet.sym} 2400 0 0 0 {name=N34 model=nmos_lvt L=20n nfin=4}
C {lab_pin.sym} 2420 -30 0 0 {name=l37 lab=trim4}
C {lab_pin.sym} 2420 30 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l39 lab=t4}
C {lab_pin.sym} 2420 0 0 0 {name=l40 lab=vss}
C {asap7/capa.sym} 2600 0 0 0 {name=C15 value="\{1.836f*cscale\}"}
C {lab_pin.sym} 2600 -30 0 0 {name=l41 lab=inner}
C {lab_pin.sym} 2600 30 0 0 {name=l42 lab=trim5}
C {asap7/nfet.sym} 2800 0 0 0 {name=N35 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 2820 -30 0 0 {name=l43 lab=trim5}
C {lab_pin.sym} 2820 30 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l45 lab=t5}
C {lab_pin.sym} 2820 0 0 0 {name=l46 lab=vss}
C {asap7/capa.sym} 3000 0 0 0 {name=C16 value="\{3.544f*cscale\}"}
C {lab_pin.sym} 3000 -30 0 0 {name=l47 lab=inner}
C {lab_pin.sym} 3000 30 0 0 {name=l48 lab=trim6}
C {asap7/nfet.sym} 3200 0 0 0 {name=N36 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 3220 -30 0 0 {name=l49 lab=trim6}
C {lab_pin.sym} 3220 30 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 3180 0 0 0 {name=l51 lab=t6}
C {lab_pin.sym} 3220 0 0 0 {name=l52 lab=vss}
C {asap7/capa.sym} 3400 0 0 0 {name=C17 value="\{6.953f*cscale\}"}
C {lab_pin.sym} 3400 -30 0 0 {name=l53 lab=inner}
C {lab_pin.sym} 3400 30 0 0 {name=l54 lab=trim7}
C {asap7/nfet.sym} 3600 0 0 0 {name=N37 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 3620 -30 0 0 {name=l55 lab=trim7}
C {lab_pin.sym} 3620 30 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l57 lab=t7}
C {lab_pin.sym} 3620 0 0 0 {name=l58 lab=vss}
C {asap7/pfet.sym} 3800 0 0 0 {name=N3[15:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 3820 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 3820 30 0 0 {name=l60 lab=gp}
C {lab_pin.sym} 3780 0 0 0 {name=l61 lab=inner}
C {lab_pin.sym} 3820 0 0 0 {name=l62 lab=vdd}
T {stage A, rising edge: 16 instances reset gp fast} 3760 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4000 0 0 0 {name=N4[31:0] model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 4020 -30 0 0 {name=l63 lab=gpr}
C {lab_pin.sym} 4020 30 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 3980 0 0 0 {name=l65 lab=inner}
C {lab_pin.sym} 4020 0 0 0 {name=l66 lab=vss}
T {32 instances through R2, because this device times the rising edge on inner's slow RC edge} 3960 60 0 0 0.2 0.2 {}
C {asap7/res.sym} 4200 0 0 0 {name=R2 value="\{3000*rscale\}"}
C {lab_pin.sym} 4200 -30 0 0 {name=l67 lab=gp}
C {lab_pin.sym} 4200 30 0 0 {name=l68 lab=gpr}
T {gp falls through 3k into 17.7 fF, about the RC of gn at mid duty code, so the duty trim stays centred at each corner} 4160 60 0 0 0.2 0.2 {}
C {asap7/capa.sym} 4400 0 0 0 {name=C1 value="\{17.7f*cscale\}"}
C {lab_pin.sym} 4400 -30 0 0 {name=l69 lab=gp}
C {lab_pin.sym} 4400 30 0 0 {name=l70 lab=vss}
C {asap7/pfet.sym} 4600 0 0 0 {name=N5[31:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 4620 -30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 4620 30 0 0 {name=l72 lab=gnr}
C {lab_pin.sym} 4580 0 0 0 {name=l73 lab=inner}
C {lab_pin.sym} 4620 0 0 0 {name=l74 lab=vdd}
T {stage B, falling edge: 32 instances, because this device times the falling edge} 4560 60 0 0 0.2 0.2 {}
C {asap7/res.sym} 4800 0 0 0 {name=R3 value="\{3000*rscale\}"}
C {lab_pin.sym} 4800 -30 0 0 {name=l75 lab=gnr}
C {lab_pin.sym} 4800 30 0 0 {name=l76 lab=gn}
T {gn rises through 3k, so each duty cap adds an equal step} 4760 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5000 0 0 0 {name=N6[15:0] model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 5020 -30 0 0 {name=l77 lab=gn}
C {lab_pin.sym} 5020 30 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 4980 0 0 0 {name=l79 lab=inner}
C {lab_pin.sym} 5020 0 0 0 {name=l80 lab=vss}
T {16 instances reset gn fast} 4960 60 0 0 0.2 0.2 {}
C {asap7/capa.sym} 5200 0 0 0 {name=C20 value="\{6.385f*cscale\}"}
C {lab_pin.sym} 5200 -30 0 0 {name=l81 lab=gn}
C {lab_pin.sym} 5200 30 0 0 {name=l82 lab=duty0}
T {duty caps 6.2, 12.4, 24.8 fF effective, switches 8 to 32 fins} 5160 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5400 0 0 0 {name=N20 model=nmos_lvt L=20n nfin=8}
C {lab_pin.sym} 5420 -30 0 0 {name=l83 lab=duty0}
C {lab_pin.sym} 5420 30 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 5380 0 0 0 {name=l85 lab=d0}
C {lab_pin.sym} 5420 0 0 0 {name=l86 lab=vss}
C {asap7/capa.sym} 5600 0 0 0 {name=C21 value="\{12.63f*cscale\}"}
C {lab_pin.sym} 5600 -30 0 0 {name=l87 lab=gn}
C {lab_pin.sym} 5600 30 0 0 {name=l88 lab=duty1}
C {asap7/nfet.sym} 5800 0 0 0 {name=N21 model=nmos_lvt L=20n nfin=16}
C {lab_pin.sym} 5820 -30 0 0 {name=l89 lab=duty1}
C {lab_pin.sym} 5820 30 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 5780 0 0 0 {name=l91 lab=d1}
C {lab_pin.sym} 5820 0 0 0 {name=l92 lab=vss}
C {asap7/capa.sym} 6000 0 0 0 {name=C22 value="\{25.11f*cscale\}"}
C {lab_pin.sym} 6000 -30 0 0 {name=l93 lab=gn}
C {lab_pin.sym} 6000 30 0 0 {name=l94 lab=duty2}
C {asap7/nfet.sym} 6200 0 0 0 {name=N22 model=nmos_lvt L=20n nfin=32}
C {lab_pin.sym} 6220 -30 0 0 {name=l95 lab=duty2}
C {lab_pin.sym} 6220 30 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 6180 0 0 0 {name=l97 lab=d2}
C {lab_pin.sym} 6220 0 0 0 {name=l98 lab=vss}
C {asap7/pfet.sym} 6400 0 0 0 {name=N7[47:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 6420 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 6420 30 0 0 {name=l100 lab=out}
C {lab_pin.sym} 6380 0 0 0 {name=l101 lab=gp}
C {lab_pin.sym} 6420 0 0 0 {name=l102 lab=vdd}
T {driver 48 / 48 instances with split gates, so each output edge has its own path} 6360 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 6600 0 0 0 {name=N8[47:0] model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 6620 -30 0 0 {name=l103 lab=out}
C {lab_pin.sym} 6620 30 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 6580 0 0 0 {name=l105 lab=gn}
C {lab_pin.sym} 6620 0 0 0 {name=l106 lab=vss}
C {asap7/pfet.sym} 6800 0 0 0 {name=N13[1:0] model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 6820 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 6820 30 0 0 {name=l108 lab=gn}
C {lab_pin.sym} 6780 0 0 0 {name=l109 lab=out}
C {lab_pin.sym} 6820 0 0 0 {name=l110 lab=vdd}
T {2 instances each: once out has switched they finish gn and gp, which sharpens the late edges} 6760 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 7000 0 0 0 {name=N14[1:0] model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 7020 -30 0 0 {name=l111 lab=gp}
C {lab_pin.sym} 7020 30 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 6980 0 0 0 {name=l113 lab=out}
C {lab_pin.sym} 7020 0 0 0 {name=l114 lab=vss}
C {asap7/pfet.sym} 7200 0 0 0 {name=N9 model=pmos_lvt L=20n nfin=1}
C {lab_pin.sym} 7220 -30 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 7220 30 0 0 {name=l116 lab=keep}
C {lab_pin.sym} 7180 0 0 0 {name=l117 lab=out}
C {lab_pin.sym} 7220 0 0 0 {name=l118 lab=vdd}
T {keeper of 1 fin, back-drive at L=40n, holds out while both driver halves are off} 7160 60 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 7400 0 0 0 {name=N10 model=nmos_lvt L=20n nfin=1}
C {lab_pin.sym} 7420 -30 0 0 {name=l119 lab=keep}
C {lab_pin.sym} 7420 30 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 7380 0 0 0 {name=l121 lab=out}
C {lab_pin.sym} 7420 0 0 0 {name=l122 lab=vss}
C {asap7/pfet.sym} 7600 0 0 0 {name=N11 model=pmos_lvt L=40n nfin=1}
C {lab_pin.sym} 7620 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 7620 30 0 0 {name=l124 lab=out}
C {lab_pin.sym} 7580 0 0 0 {name=l125 lab=keep}
C {lab_pin.sym} 7620 0 0 0 {name=l126 lab=vdd}
C {asap7/nfet.sym} 7800 0 0 0 {name=N12 model=nmos_lvt L=40n nfin=1}
C {lab_pin.sym} 7820 -30 0 0 {name=l127 lab=out}
C {lab_pin.sym} 7820 30 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 7780 0 0 0 {name=l129 lab=keep}
C {lab_pin.sym} 7820 0 0 0 {name=l130 lab=vss}
