.subckt tx_osc vtop vbot tank_p tank_n vdd vss
* pmos: sized with the nmos for 18 mS of gm through the switches at ss_cold (0.6 mA),
* which starts the carrier in 8.6 ns there; the 24 mS of a larger pair put tt over
* 6 mW average; minimum length keeps its threshold down at ss_cold
xm1 tank_p tank_n vtop vdd sky130_fd_pr__pfet_01v8 w=403 l=0.15 nf=40 ad=58.435 as=61.3567 pd=414.6 ps=435.33
* nmos: a third of the pmos width gives the two devices about equal gm
xm2 tank_n tank_p vbot vss sky130_fd_pr__nfet_01v8 w=136 l=0.15 nf=14 ad=19.72 as=22.5371 pd=140.06 ps=160.069
.ends tx_osc
