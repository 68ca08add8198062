* the macro's blocks and its pins; each deck adds its data source on data_src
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
.include spice/tx_tap.spice

.include benches/macro_pins.spice
