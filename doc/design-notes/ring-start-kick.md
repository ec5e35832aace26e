# Ring start in simulation

The ring is symmetric, so after a supply ramp all eight nodes rose together and stayed at the balanced point for the whole run. A real ring leaves that point on noise and mismatch, which a noiseless transient does not have. The ring and supply testbenches therefore inject 0.3 fC into ph0 (20 uA for 15 ps) just after the start. From the bias ramp the ring then starts in the wanted mode, with ph1 to ph7 at 45 to 315 degrees behind ph0, at every corner we ran. At tt we also started the ring from set node voltages instead of the kick (alternate nodes high, all nodes high, and the wanted pattern) and with the kick reversed, and each case settled into the wanted mode within 5 ns.
