.subckt tx_core on on_b damp trim0 trim1 trim2 tank_p tank_n vdd vss
xswitch on on_b vtop vbot vdd vss tx_switch
xosc vtop vbot tank_p tank_n vdd vss tx_osc
xdamp tank_p tank_n damp vss tx_damp
xtrim tank_p tank_n trim0 trim1 trim2 vdd vss tx_trim
xkick on on_b tank_p tank_n tx_kick
.ends tx_core
