.subckt tx_driver data on on_b damp vdd vss

* on chain
* small first gate behind the 1 kohm data source; each switch gate also carries
* 0.92 pF of kick units, and this stage and the on_b chain were widened for it
xn_on1 on1 data vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* twice the nmos for balanced edges
xp_on1 on1 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* fan-out of about 4
xn_on2 on2 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off while idle, l=0.18 for leakage and widened for the drive it costs
xp_on2 on2 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.18 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* fan-out of about 3.5
xn_on3 on3 on2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* twice the nmos
xp_on3 on3 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* into about 2 pF: the footer gate and its kick units
xn_on4 on on3 vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32
* off while idle, l=0.18 holds its leakage near 10 nA at ff_hot
xp_on4 on on3 vdd vdd sky130_fd_pr__pfet_01v8 w=126 l=0.18 nf=14 ad=18.27 as=20.88 pd=130.06 ps=148.64

* on_b chain
* three stages match the four of the on chain to within 50 ps at every corner
* small first gate behind the 1 kohm data source
xn_onb1 onb1 data vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* nearly three times the nmos, for the on_b rise
xp_onb1 onb1 data vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fan-out of about 7
xn_onb2 onb2 onb1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* off while idle, l=0.18 for leakage
xp_onb2 onb2 onb1 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.18 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
* fan-out of about 9 into the header gate and its kick units
xn_onb3 on_b onb2 vss vss sky130_fd_pr__nfet_01v8 w=55 l=0.15 nf=6 ad=7.975 as=10.6333 pd=56.74 ps=75.6533
* twice the nmos
xp_onb3 on_b onb2 vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.15 nf=12 ad=15.95 as=18.6083 pd=113.48 ps=132.393

* damp chain
* damp must fall before either switch conducts, and rise as they open, so that the
* coil's current goes to vss through the damping switches and not into the tank
* strong pull-down for the early damp fall
xn_damp1 damp1 data vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* twice the nmos, for the damp rise
xp_damp1 damp1 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* fan-out of about 3 into the last pull-up
xn_damp2 damp2 damp1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* strong pull-up, l=0.18 because it is off while idle
xp_damp2 damp2 damp1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* pulls the damping gate down fast
xn_damp3 damp damp2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* into about 0.4 pF of damping gates: damp reaches half swing 117 to 221 ps before the
* last switch opens, at tt, ss_cold and ff_hot
xp_damp3 damp damp2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
.ends tx_driver
