.subckt tx_kick on on_b tank_p tank_n

* the switch gate edges step tank_p up and tank_n down at a rising data edge, which
* starts the tank at about a quarter of its amplitude; while static, on and on_b are
* ac grounds, so these units also serve as part of the fixed tank load
* three units a side; five started faster, but the reversed kick at the falling edge
* lengthened the decay by about 1 ns
xkickp0 tank_p on sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xkickp1 tank_p on sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xkickp2 tank_p on sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xkickn0 tank_n on_b sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xkickn1 tank_n on_b sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xkickn2 tank_n on_b sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
.ends tx_kick
