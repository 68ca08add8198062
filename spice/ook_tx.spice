* tank coil, outside the drawn core; 36.4 nH centres the carrier on the extracted core,
* and the 75% pair's smaller drive moves it far less over corners than the first cut's did
.param tank_coil = 36.4n

.subckt ook_tx data trim2 trim1 trim0 tap_en rf_out tap vdd vss
xdriver data on on_b damp vdd vss tx_driver
xcore on on_b damp trim0 trim1 trim2 tank_p tank_n vdd vss tx_core

xtank tank_p tank_n coil l={tank_coil} q=30

xmatch tank_p tank_n rf_out vss tx_match

* squared carrier for the trim search, from tank_n, which the match does not load
xtap tank_n tap_en tap vdd vss tx_tap

* estimated wire loads
cw_data data vss 10f
cw_on on vss 50f
cw_on_b on_b vss 50f
cw_damp damp vss 30f
cw_tank_p tank_p vss 60f
cw_tank_n tank_n vss 60f
cw_trim0 trim0 vss 10f
cw_trim1 trim1 vss 10f
cw_trim2 trim2 vss 10f
cw_rf_out rf_out vss 100f
cw_tap_en tap_en vss 10f
cw_tap tap vss 10f
.ends ook_tx
