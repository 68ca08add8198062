.include coil.spice
.subckt tx_match in bal out vss
* dc block, 9 units of 30 x 30 um (16.4 pF, 22 ohm at 450 MHz)
xdc1 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc2 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc3 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc4 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc5 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc6 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc7 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc8 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdc9 in mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* shunt, 3.5 pF: 115 ohm at the shunt node with the coil below
xsh1 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.46 l=29.46
xsh2 mid vss sky130_fd_pr__cap_mim_m3_1 w=29.46 l=29.46

* series coil, q of 30
xl mid out coil l=20.2n q=30

* balance: the coil cancels the shunt, so tank_n gets only the net capacitance left at in
* (0.66 pF at tt, mostly the dc block's residue), never the 3.5 pF of the shunt
xbal bal vss sky130_fd_pr__cap_mim_m3_1 w=18.07 l=18.07
.ends tx_match
