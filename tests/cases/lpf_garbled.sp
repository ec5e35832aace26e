.subckt lpf vctrl vss
R1 vctrl c1_top {1.6q*rscale}
C1 c1_top vss {40p*cscale}
C2 vctrl vss {2p*cscale}
.ends
