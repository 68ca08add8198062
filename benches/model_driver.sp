model driver: delays and charge of tx_driver loaded by the core, coil, match and tap
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ook_tx.spice

vdd vdd 0 {vdd}

* the driver has a supply of its own, so its charge per edge is read apart from the core
vdriver vdd_driver 0 {vdd}

* a one, one zero bit and a one, as the keying deck has them
vdata data_source 0 pwl(0 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 85n {vdd} 85.1n 0)
rdata data_source data 1k
xdriver data on on_b damp vdd_driver 0 tx_driver

vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xcore on on_b damp trim0 trim1 trim2 tank_p tank_n vdd 0 tx_core
xtank tank_p tank_n coil l={tank_coil} q=30
xmatch tank_p tank_n rf_out 0 tx_match
rload rf_out 0 50
xtap tank_n 0 tap vdd 0 tx_tap
ctap tap 0 20f

* estimated wire loads of the top level
cw_data data 0 10f
cw_on on 0 50f
cw_on_b on_b 0 50f
cw_damp damp 0 30f
cw_tank_p tank_p 0 60f
cw_tank_n tank_n 0 60f
cw_rf_out rf_out 0 100f

.control
save v(data) v(on) v(on_b) v(damp) i(vdriver)
tran 10p 100n
linearize v(data) v(on) v(on_b) v(damp) i(vdriver)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata driver.txt v(data) v(on) v(on_b) v(damp) i(vdriver)
.endc
.end
