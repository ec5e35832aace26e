* a small cell for the flattening test
.subckt cell a vss
N1 a inner vss vss nmos_lvt L=20n nfin=2
C1 inner vss {1f*cscale}
.ends
