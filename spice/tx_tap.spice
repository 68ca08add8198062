.subckt tx_tap tank tap_en tap vdd vss

* enable
xn_en en_b tap_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_en en_b tap_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en returns the shunt capacitor, so it is sized to hold that plate as an AC ground at 450 MHz
xn_return en en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_return en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* run_b opens the header only after en has risen and closes it before en falls, so the gate is
* never near 0 V while the squarer has its supply
xn_run1 run_b tap_en stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_run2 stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_run1 run_b tap_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_run2 run_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* squarer
* the divider passes about 0.38 of the tank swing (0.5 V peak at ff_hot) and loads tank_n by
* about 17 fF. The rise of en also lifts the gate from 0 V to near its trip point at turn-on.
xcouple tank gate sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xshunt gate en sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* about 100 kohm biases the gate at the trip point and barely loads the divider at 450 MHz
xfeedback square gate vss sky130_fd_pr__res_high_po_0p35 l=110
xp_head head run_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_square square gate head vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_square square gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* holds the squarer low while off, so no later gate floats
xn_hold square run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers
xn_buffer1 buffer square vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_buffer1 buffer square vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_buffer2 tap buffer vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_buffer2 tap buffer vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tx_tap
