* tap buffer chain for the mismatch tests
.include "header.spice"
.include "tap_buffer.sp"

Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 20p 10p 10p 190p 400p)
X1 in n1 vdd 0 tap_buffer
X2 n1 n2 vdd 0 tap_buffer
X3 n2 n3 vdd 0 tap_buffer
X4 n3 n4 vdd 0 tap_buffer
X5 n4 n5 vdd 0 tap_buffer
X6 n5 n6 vdd 0 tap_buffer
X7 n6 n7 vdd 0 tap_buffer
X8 n7 out vdd 0 tap_buffer
Cload out 0 {2f*cscale}
.option method=trap

.control
set numdgt=15
tran 0.5p 420p
meas tran rise_delay trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
meas tran fall_delay trig v(in) val=0.35 fall=1 targ v(out) val=0.35 fall=1
print rise_delay fall_delay
wrdata chain.dat v(out)
quit
.endc
.end
