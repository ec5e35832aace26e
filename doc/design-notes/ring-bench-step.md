# Ring testbench time step

The ring testbench and the model bench run every settled point of a band curve as its own transient of the ring with its band code and a held vctrl, started from an operating point solved with ph0 held high and ph4 low (see the note on the ring testbench's start). Each run is 6 ns long: 3.5 ns for the bias to settle after the ring starts and a 2.5 ns measuring window. The runs use trap integration with a maximum step of 2.5 ps, which is the coarsest step that holds the fastest band within 0.1 % of a 1 ps run at every sign-off corner.

## Step against a 1 ps run

The field's rule of 50 steps a cycle gives about 3.3 ps at the fastest band, but the fastest band runs at 6.08 GHz at ss_hot, and there 3 ps already moves the frequency by more than 0.1 %. The error does not fall smoothly with the step. At tt, 3 ps is within 0.006 % and 4 ps jumps to 0.09 %.

Every figure below is from the schematic. Each run is the bench's ring deck, band 0 at vctrl 0.45 V, 8 ns from the operating point, and the frequency is the mean of ph0 minus ph4 from 5 to 8 ns. These runs were made before the change of start and leave the balanced operating point by the 0.3 fC kick into ph0. The tt runs at 2, 3, 4 and 5 ps (S3 to S6) used the ring deck of the earlier ring bench, which is the same circuit and start with a 12 ns stop, read over the same window. CPU seconds are for one ngspice process on a loaded machine and are only a guide.

| Run | Corner | Step | Frequency | From 1 ps | CPU |
|---|---|---|---|---|---|
| S1 | tt | 1 ps | 5.38007 GHz | | 28 s |
| S2 | tt | 2.5 ps | 5.38012 GHz | +0.001 % | 12 s |
| S3 | tt | 2 ps | 5.38003 GHz | -0.001 % | 15 s |
| S4 | tt | 3 ps | 5.37975 GHz | -0.006 % | 11 s |
| S5 | tt | 4 ps | 5.37503 GHz | -0.094 % | |
| S6 | tt | 5 ps | 5.37237 GHz | -0.143 % | |
| S7 | ss_hot | 1 ps | 6.07586 GHz | | 27 s |
| S8 | ss_hot | 2 ps | 6.07381 GHz | -0.034 % | 16 s |
| S9 | ss_hot | 2.5 ps | 6.07228 GHz | -0.059 % | 12 s |
| S10 | ss_hot | 3 ps | 6.06945 GHz | -0.105 % | 12 s |
| S11 | ff_cold | 1 ps | 4.96897 GHz | | 27 s |
| S12 | ff_cold | 2.5 ps | 4.96997 GHz | +0.020 % | 15 s |
| S13 | ff_cold | 3 ps | 4.96858 GHz | -0.008 % | 12 s |

The slowest band moves far less. Band 15 at 0.20 V and tt read 2.32462 GHz at 1 ps and 2.32455 GHz at 2.5 ps (-0.003 %). Above 2.5 ps the cost hardly falls, because the ring's edges and not the maximum step set most time points. An 8 ns run took 12 s at 2.5 ps and at 3 ps alike, and 16 s at 2 ps.

## Settling and the window

From the operating point the ring starts within a nanosecond, and the bias then draws its own level over the next few nanoseconds. In the same runs, the mean frequency over each nanosecond moved from the nanosecond before as follows.

| Case | 3 to 4 ns | 4 to 5 ns | 5 to 6 ns |
|---|---|---|---|
| tt, band 0, 0.45 V, 1 ps | +0.008 % | +0.001 % | 0.000 % |
| ss_hot, band 0, 0.45 V, 1 ps | +0.043 % | +0.013 % | +0.004 % |
| ss_hot, band 15, 0.20 V, 3 ps, 10 ns run | +0.072 % | +0.027 % | +0.011 % |
| ff_cold, band 15, 0.20 V, 3 ps, 10 ns run | +0.017 % | -0.001 % | 0.000 % |

The window therefore starts at 3.5 ns, where the slowest case still moves about 0.02 % from one half of the window to the other, against the bench's limit of 0.05 %. The window is 2.5 ns because the slowest band (2.07 GHz at ff_cold) must put five rising edges into it, so that each half holds two full periods.

The start-up check from a supply ramp (band 7, 0.325 V, 7 ns) ran at 2.5 ps at all three corners, and the eight phases were in order from 4 ns at tt and ff_cold and from 5 ns at ss_hot. The bench checks the last nanosecond.
