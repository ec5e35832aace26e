# Ring testbench read before the bias settled

The earlier ring testbench ran each band as one deck and stepped vctrl from 0.20 to 0.325 and 0.45 V, reading each point 0.5 ns after its step. The replica bias needs several nanoseconds to follow a step of vctrl (about 7 ns from a cold start), so the two upper points were read while the ring was still speeding up. At tt, band 2 read 4.874 GHz at 0.45 V against 5.017 GHz settled, and its slope 6.18 GHz/V against 6.75 GHz/V. The range and the loop's Kvco were therefore both low.

The testbench now runs every point as its own deck from the operating point at the held vctrl, and reads the frequency only after 3.5 ns (see the note on the ring testbench's time step). A point fails, and with it the testbench, when the mean periods of the two halves of its window differ by more than 0.05 %, so a reading taken before the bias settles can no longer pass. The model bench draws its band curves from the same runs.

Every figure below is from the schematic, through `signoff sim` of the ring testbench on the same cells. The earlier figures are the README's sign-off run.

| Figure | tt, earlier | tt, settled | ss_hot, earlier | ss_hot, settled | ff_cold, earlier | ff_cold, settled |
|---|---|---|---|---|---|---|
| band 2 at 0.45 V | 4.874 GHz | 5.017 GHz | | 5.572 GHz | | 4.709 GHz |
| band 2 slope over the window | 6.18 GHz/V | 6.74 GHz/V | | 5.26 GHz/V | | 7.78 GHz/V |
| lowest frequency (band 15, 0.20 V) | 2.322 GHz | 2.325 GHz | 2.778 GHz | 2.784 GHz | 2.065 GHz | 2.065 GHz |
| highest frequency (band 0, 0.45 V) | 5.240 GHz | 5.380 GHz | 5.842 GHz | 6.072 GHz | 4.872 GHz | 4.970 GHz |
| least overlap of adjacent bands | 92.3 % | 92.8 % | 83.0 % | 85.6 % | 95.8 % | 96.0 % |

The low end hardly moves, because 0.20 V is the first point of each deck and had settled before. The loop filter was sized from the earlier Kvco of 4.4 to 6.9 GHz/V, so the loop's bandwidth and margin are taken again from the settled curves by the model bench.
