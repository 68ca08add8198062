* the macro with its supply, trim pins at code 100 through 1 kohm and the 50 ohm antenna;
* each deck adds its data source on data_src
.include spice/ook_tx.spice
.include spice/tx_core.spice
.include spice/coil.spice
.include spice/tx_driver.spice
.include spice/tx_switch.spice
.include spice/tx_osc.spice
.include spice/tx_damp.spice
.include spice/tx_trim.spice
.include spice/tx_kick.spice
.include spice/tx_match.spice

vdd vdd 0 {vdd}

rdata data_src data 1k

vtrim2 trim2_src 0 {vdd}
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

xdut data trim2 trim1 trim0 rf_out vdd 0 ook_tx
rload rf_out 0 50
