# Replica OTA polarity

In the first replica bias the replica node drove the output-side input of the OTA, so the loop was positive. vpb ran to vss, every PMOS starve device turned fully on and the replica node sat at 0.58 V instead of nbias. The replica node now drives the input on the diode side of the NMOS mirror load, and nbias the output side. A rise of the replica node then lowers the current into the mirror, vpb rises and the PMOS starve current falls, as it should. At tt the operating point holds the replica node within a few mV of nbias over the control window (+1.27 mV at vctrl 0.20 V).
