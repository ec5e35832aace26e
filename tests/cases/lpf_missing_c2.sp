.subckt lpf vctrl vss
R1 vctrl c1_top {1.6k*rscale}
C1 c1_top vss {40p*cscale}
.ends
