* pll: the loop and its quadrature buffers, everything of the IP but the detector

.subckt pll ref iref hold pd vctrl clk0 clk90 clk180 clk270 fb phase_ok
+ b0 b1 b2 b3 s0 s1 s2
+ t90_0 t90_1 t90_2 t90_3 t90_4 t90_5 t90_6 t90_7
+ t180_0 t180_1 t180_2 t180_3 t180_4 t180_5 t180_6 t180_7
+ t270_0 t270_1 t270_2 t270_3 t270_4 t270_5 t270_6 t270_7
+ d0_0 d0_1 d0_2 d90_0 d90_1 d90_2 d180_0 d180_1 d180_2 d270_0 d270_1 d270_2
+ vdd vss

* phase detector (cleared while hold is high), lock sampler, pump, filter, hold switch
xpfd ref fb hold up upb dn dnb vdd vss pfd
xsampler ref fb up dn phase_ok vdd vss lock_sampler
xpump up upb dn dnb b0 b1 b2 b3 iref pd vctrl vdd vss cp
xfilter vctrl vss lpf
xhold hold pd vctrl vdd vss hold_switch

* oscillator
xring vctrl pd b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring

* quadrature buffers; clk0 trim stays at mid-code
xbuf0 ph0 clk0 vss vss vss vss vss vss vss vdd d0_0 d0_1 d0_2 vdd vss qbuf
xbuf90 ph2 clk90 t90_0 t90_1 t90_2 t90_3 t90_4 t90_5 t90_6 t90_7 d90_0 d90_1 d90_2 vdd vss qbuf
xbuf180 ph4 clk180 t180_0 t180_1 t180_2 t180_3 t180_4 t180_5 t180_6 t180_7 d180_0 d180_1 d180_2 vdd vss qbuf
xbuf270 ph6 clk270 t270_0 t270_1 t270_2 t270_3 t270_4 t270_5 t270_6 t270_7 d270_0 d270_1 d270_2 vdd vss qbuf

* divider tap on ph1; the odd phases carry the same load so all eight nodes match
xtap ph1 divclk vdd vss tap_buffer
xload3 ph3 spare3 vdd vss tap_buffer
xload5 ph5 spare5 vdd vss tap_buffer
xload7 ph7 spare7 vdd vss tap_buffer
xdivider divclk s0 s1 s2 fb vdd vss divider

.ends
