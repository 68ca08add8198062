.subckt tx_tap tank tap_en tap vdd vss

* enable
xn_en en_b tap_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_en en_b tap_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* squarer, ac-coupled from the tank
* 50 fF is a few percent of the tank's own capacitance at tank_n and loads it by about 5 fF
xcouple tank gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* self-biased at its trip point; about 100 kohm keeps the input divider near 0.7
xfeedback square gate vss sky130_fd_pr__res_high_po_0p35 l=110
* header cuts the bias current while the tap is off
xp_head head en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_square square gate head vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_square square gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* holds the squarer low while off, so no later gate floats
xn_hold square en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers
xn_buffer1 buffer square vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_buffer1 buffer square vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_buffer2 tap buffer vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp_buffer2 tap buffer vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends tx_tap
