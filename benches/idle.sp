idle: data held at zero, supply current from a transient
.include spice/ook_tx.spice
.include spice/tx_core.spice
.include spice/coil.spice
.include spice/tx_driver.spice
.include spice/tx_switch.spice
.include spice/tx_osc.spice
.include spice/tx_damp.spice
.include spice/tx_trim.spice
.include spice/tx_match.spice

vdd vdd 0 {vdd}

vdata data_src 0 0
rdata data_src data 1k

vtrim2 trim2_src 0 {vdd}
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

xdut data trim2 trim1 trim0 rf_out vdd 0 ook_tx
rload rf_out 0 50

.control
save i(vdd)
tran 1n 2u
meas tran idd_avg avg i(vdd) from=1u to=2u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
