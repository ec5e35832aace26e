* four-stage ring with replica bias and band banks
.subckt ring vctrl pd b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
Xbias vctrl pd vnb vpb vdd vss replica_bias

* stages, crossed at the wrap
Xs0 ph0 ph4 ph1 ph5 vpb vnb pd vdd vss ring_stage
Xs1 ph1 ph5 ph2 ph6 vpb vnb pd vdd vss ring_stage
Xs2 ph2 ph6 ph3 ph7 vpb vnb pd vdd vss ring_stage
Xs3 ph3 ph7 ph4 ph0 vpb vnb pd vdd vss ring_stage

* band banks
Xband0 ph0 b0 b1 b2 b3 vdd vss band_cell
Xband1 ph1 b0 b1 b2 b3 vdd vss band_cell
Xband2 ph2 b0 b1 b2 b3 vdd vss band_cell
Xband3 ph3 b0 b1 b2 b3 vdd vss band_cell
Xband4 ph4 b0 b1 b2 b3 vdd vss band_cell
Xband5 ph5 b0 b1 b2 b3 vdd vss band_cell
Xband6 ph6 b0 b1 b2 b3 vdd vss band_cell
Xband7 ph7 b0 b1 b2 b3 vdd vss band_cell
.ends
