.subckt tx_damp tank_p tank_n damp vss
* 80 um: about 30 ohm at tt, near the critical damping of the tank; widths from 28
* to 100 um were keyed at four falling-edge phases, and 80 um gave the shortest worst decay;
* the 400 um switch of the first cut held the coil current in a near short (l/r of about
* 6 ns) and left a second hump in the decay
xdamp tank_p damp tank_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends tx_damp
