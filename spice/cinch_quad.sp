* cinch_quad: the analog top of the IP

.subckt cinch_quad ref iref hold pd vctrl clk0 clk90 clk180 clk270 fb phase_ok det_out
+ b0 b1 b2 b3 s0 s1 s2
+ t90_0 t90_1 t90_2 t90_3 t90_4 t90_5 t90_6 t90_7
+ t180_0 t180_1 t180_2 t180_3 t180_4 t180_5 t180_6 t180_7
+ t270_0 t270_1 t270_2 t270_3 t270_4 t270_5 t270_6 t270_7
+ d0_0 d0_1 d0_2 d90_0 d90_1 d90_2 d180_0 d180_1 d180_2 d270_0 d270_1 d270_2
+ sel0 sel1 duty0 duty1 short swap o0 o1 o2 o3 o4 det_clk det_en
+ vdd vss

xpll ref iref hold pd vctrl clk0 clk90 clk180 clk270 fb phase_ok
+ b0 b1 b2 b3 s0 s1 s2
+ t90_0 t90_1 t90_2 t90_3 t90_4 t90_5 t90_6 t90_7
+ t180_0 t180_1 t180_2 t180_3 t180_4 t180_5 t180_6 t180_7
+ t270_0 t270_1 t270_2 t270_3 t270_4 t270_5 t270_6 t270_7
+ d0_0 d0_1 d0_2 d90_0 d90_1 d90_2 d180_0 d180_1 d180_2 d270_0 d270_1 d270_2
+ vdd vss pll

* quadrature detector
xdetector clk0 clk90 clk180 clk270 sel0 sel1 duty0 duty1 short swap o0 o1 o2 o3 o4 det_clk det_en det_out vdd vss qdet
.ends
