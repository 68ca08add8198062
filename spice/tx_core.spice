.subckt tx_core on on_b damp trim0 trim1 trim2 tank_p tank_n vdd vss
xswitch on on_b vtop vbot vdd vss tx_switch
xosc vtop vbot tank_p tank_n vdd vss tx_osc
xdamp tank_p tank_n damp vss tx_damp
* the trim bank's inner nodes are nets of the core, so a bench probes them by one name on
* the schematic and on the extracted core
xtrim tank_p tank_n trim0 trim1 trim2 en0 en1 en2 sw0p sw0n sw1p sw1n sw2p sw2n vdd vss tx_trim
xkick on on_b tank_p tank_n tx_kick
.ends tx_core
