.subckt tx_osc vtop vbot tank_p tank_n vdd vss
* pmos: with the nmos, 25 mS of gm through the switches at ss_cold (0.83 mA); the
* minimum length keeps its threshold down there
xm1 tank_p tank_n vtop vdd sky130_fd_pr__pfet_01v8 w=403 l=0.15 nf=40 ad=58.435 as=61.3567 pd=414.6 ps=435.33
* nmos: a third of the pmos width gives the two devices about equal gm
xm2 tank_n tank_p vbot vss sky130_fd_pr__nfet_01v8 w=136 l=0.15 nf=14 ad=19.72 as=22.5371 pd=140.06 ps=160.069
.ends tx_osc
