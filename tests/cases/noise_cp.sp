* a cut-down pump for the servo device test: one source, one sink, a servo pair
.subckt cp up upb dn dnb b0 b1 b2 b3 iref pd vctrl vdd vss
N1 sink iref vss vss nmos_lvt L=40n nfin=14
N2 vctrl dn sink vss nmos_lvt L=20n nfin=16
N3 vctrl upb source vdd pmos_lvt L=20n nfin=24
N4 source source_gate vdd vdd pmos_lvt L=40n nfin=16
N5 tail iref vss vss nmos_lvt L=40n nfin=4
N6 drain_a dummy tail vss nmos_slvt L=40n nfin=1
N7 source_gate drain_a vdd vdd pmos_lvt L=40n nfin=1
C1 dummy vss {1p*cscale}
.ends
