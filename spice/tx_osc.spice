.subckt tx_osc vtop vbot tank_p tank_n vdd vss
* pmos: 75% of the 18 mS pair, 14 mS through the switches at ss_cold; the kick from
* tx_kick carries start-up there, and the smaller pair holds tt at 5.15 mW average
* with less clipping; minimum length keeps its threshold down at ss_cold
xm1 tank_p tank_n vtop vdd sky130_fd_pr__pfet_01v8 w=302 l=0.15 nf=30 ad=43.79 as=46.7093 pd=310.7 ps=331.413
* nmos: a third of the pmos width gives the two devices about equal gm
xm2 tank_n tank_p vbot vss sky130_fd_pr__nfet_01v8 w=102 l=0.15 nf=10 ad=14.79 as=17.748 pd=104.9 ps=125.88
.ends tx_osc
