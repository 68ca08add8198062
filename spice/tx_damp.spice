.subckt tx_damp tank_p tank_n damp vss
* each tank node to vss, so the gate has the whole supply of drive at every corner and the
* coil's current at turn-off leaves by these switches instead of charging the tank
* 100 um a side: keyed from 20 to 140 um, the worst decay fell to 4.8 ns at 100 um and by
* only 0.1 ns more at 140 um, which adds tank capacitance
xdampp tank_p damp vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdampn tank_n damp vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.ends tx_damp
