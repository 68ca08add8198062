.subckt tx_switch on on_b vtop vbot vdd vss
* header at l=0.18: while idle the damping switches hold the tank at vss and M1 conducts, so
* the header alone holds off vdd, and at l=0.15 it leaked 9.6 uA at ff_hot
xheader vtop on_b vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.18 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
* footer: gate area equal to the header, so on and on_b carry one load
xfooter vbot on vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.18 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
.ends tx_switch
