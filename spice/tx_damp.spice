.subckt tx_damp tank_p tank_n damp vss
* 40 um: about 60 ohm at tt, near the critical damping of the 39 nH tank; the 400 um
* switch of the first cut held the coil current in a near short (l/r of about 6 ns)
* and left a second hump in the decay
xdamp tank_p damp tank_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends tx_damp
