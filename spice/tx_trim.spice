.subckt tx_trim tank_p tank_n trim0 trim1 trim2 en0 en1 en2 sw0p sw0n sw1p sw1n sw2p sw2n vdd vss

* fixed load: with the kick units and the 36.4 nH coil, puts 450 MHz at tt between
* codes 010 and 011 on the extracted core; tank_n carries six more units so that its
* impedance to vss matches tank_p, which the match loads with about 120 ohm
xfixp0 tank_p vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixp1 tank_p vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixp2 tank_p vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixp3 tank_p vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixp4 tank_p vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn0 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn1 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn2 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn3 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn4 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn5 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn6 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn7 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn8 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn9 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xfixn10 tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4

* bit 0, 1 unit a side; a set bit opens the switches
* inverter: minimum size, it holds a static gate
xinvn0 en0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 en0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* unit: 9.7 um keeps the largest step, at ss_cold, near 1.7%
xc0p0 tank_p sw0p sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc0n0 tank_n sw0n sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
* switch: 14 um a unit gives the branch a q of about 20 at ss_cold; the drain
* takes the fewer stripes, so an open bit keeps about 3% of its capacitance
xsw0p sw0p en0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xsw0n sw0n en0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* bias: long and narrow, holds an open switch node at the dc level of its tank node,
* so the swing neither forward-biases the drain nor turns the open switch on
xbias0p tank_p trim0 sw0p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias0n tank_n trim0 sw0n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units a side; a set bit opens the switches
* inverter: minimum size, it holds a static gate
xinvn1 en1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 en1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* units: as bit 0
xc1p0 tank_p sw1p sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc1p1 tank_p sw1p sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc1n0 tank_n sw1n sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc1n1 tank_n sw1n sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
* switch: 14 um a unit, as bit 0
xsw1p sw1p en1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xsw1n sw1n en1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* bias: as bit 0
xbias1p tank_p trim1 sw1p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias1n tank_n trim1 sw1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units a side; a set bit opens the switches
* inverter: minimum size, it holds a static gate
xinvn2 en2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 en2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* units: as bit 0
xc2p0 tank_p sw2p sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc2p1 tank_p sw2p sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc2p2 tank_p sw2p sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc2p3 tank_p sw2p sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc2n0 tank_n sw2n sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc2n1 tank_n sw2n sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc2n2 tank_n sw2n sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xc2n3 tank_n sw2n sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
* switch: 14 um a unit, as bit 0
xsw2p sw2p en2 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=6 ad=8.12 as=10.8267 pd=57.74 ps=76.9867
xsw2n sw2n en2 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=6 ad=8.12 as=10.8267 pd=57.74 ps=76.9867
* bias: as bit 0
xbias2p tank_p trim2 sw2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias2n tank_n trim2 sw2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tx_trim
