* Feedback divider, N = 2P + S with P = 6 and S = s2 s1 s0 from 0 to 4
.subckt divider clk s0 s1 s2 fb vdd vss
Xpre clk mc pclk vdd vss tspc_23

* Johnson counter on the prescaler output, self-correcting through d0
Xq0 d0 pclk q0 q0b vdd vss tspc_dff
Xq1 q0 pclk q1 q1b vdd vss tspc_dff
Xq2 q1 pclk q2 q2b vdd vss tspc_dff
Xfix q0b q1 q2 d0 vdd vss aoi21

* fb buffer: the flop's output rises slowly near the rail, which the PFD
* read as a few ps of extra phase, so fb goes out through an inverter pair
Xfb q2 fb vdd vss tap_buffer

* mc low in S of the six counter states
Xmode s0 s1 s2 q0 q0b q1b q2b mc vdd vss swallow_decode
.ends
