* delvtrand sign on one nmos_lvt and one pmos_lvt at 0.35 V gate
.include "header.spice"

Vgn gn 0 0.35
Vgp gp 0 0.35
Vdd vdd 0 0.7
Vn0 dn0 0 0.7
Vn1 dn1 0 0.7
Vn2 dn2 0 0.7
Vp0 dp0 0 0
Vp1 dp1 0 0
Vp2 dp2 0 0
Nn0 dn0 gn 0 0 nmos_lvt L=20n nfin=2 delvtrand=0
Nn1 dn1 gn 0 0 nmos_lvt L=20n nfin=2 delvtrand=15m
Nn2 dn2 gn 0 0 nmos_lvt L=20n nfin=2 delvtrand=-15m
Np0 dp0 gp vdd vdd pmos_lvt L=20n nfin=2 delvtrand=0
Np1 dp1 gp vdd vdd pmos_lvt L=20n nfin=2 delvtrand=15m
Np2 dp2 gp vdd vdd pmos_lvt L=20n nfin=2 delvtrand=-15m

.control
op
let n_zero = -i(vn0)
let n_plus = -i(vn1)
let n_minus = -i(vn2)
let p_zero = i(vp0)
let p_plus = i(vp1)
let p_minus = i(vp2)
print n_zero n_plus n_minus p_zero p_plus p_minus
quit
.endc
.end
