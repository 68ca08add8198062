.subckt tx_damp tank_p tank_n damp vss
* 400 um: about 35 ohm at ss_cold with its source at the tank level, below the 47 ohm
* that critically damps the 33 nH tank; a wider device no longer shortens the decay,
* because the coil current left at the switch edge then sets it
xdamp tank_p damp tank_n vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
.ends tx_damp
