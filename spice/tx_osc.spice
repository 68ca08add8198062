.subckt tx_osc vtop vbot tank_p tank_n vdd vss
* pmos: with the nmos, 25 mS of gm through the switches at ss_cold (0.83 mA); the
* minimum length keeps its threshold down there
xm1 tank_p tank_n vtop vdd sky130_fd_pr__pfet_01v8 w=560 l=0.15 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82
* nmos: a third of the pmos width gives the two devices about equal gm
xm2 tank_n tank_p vbot vss sky130_fd_pr__nfet_01v8 w=190 l=0.15 nf=20 ad=27.55 as=30.305 pd=195.8 ps=215.38
.ends tx_osc
