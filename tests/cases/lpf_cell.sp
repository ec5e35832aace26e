* loop filter as the netlist build writes it
.subckt lpf vctrl vss
R1 vctrl c1_top {1.6k*rscale}
C1 c1_top vss {40p*cscale}
C2 vctrl vss {2p*cscale}
Cwire_c1_top c1_top vss {0.15f*cscale}
.ends
