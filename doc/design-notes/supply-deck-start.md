# Supply testbench operating point

With the ring at its final size, the supply testbench failed at ff_cold before its first run: ngspice could not find the operating point of the ring with its buffers (timestep too small in the transient operating point), although the ring testbench alone converged. Every supply testbench deck now starts with vdd ramping from zero in 100 ps, where the operating point is trivial, and the bias and the ring start as they do in the start-up check. The bias and ring settle within about 10 ns of the ramp at ss_hot, so the band search measures from 12 ns, and the long runs still have their 20 ns start before the ripple.

The 400 fF on vnb slows the start, because the master current must charge it. With the search measuring from 3 ns, the ring had not started at ss_hot and the search failed, and at tt it read frequencies low and found no vctrl for 4.0 GHz. With 6 ns, the search at ss_hot still read 1.3 % low, so the long runs sat at 4.05 GHz. The start-up check of the ring testbench now looks at the phases from 6 ns, and the band search from 12 ns.
