.subckt tx_damp tank_p tank_n damp vss
* each tank node to vss, so the gate has the full supply of drive at every corner; an
* across-tank switch with its channel at the tank level had 176 to 1677 ohm at ss_cold and
* let turn-off add about 0.4 V to the tank difference
* 100 um a side: keyed at 20, 28, 40, 60, 100 and 140 um, the decay shortened to 100 um
* (4.81 ns at ss_hot) and no further; the tank then falls to vss within a quarter period and
* is held there while data is low
xdampp tank_p damp vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xdampn tank_n damp vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.ends tx_damp
