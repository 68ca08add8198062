stream: PRBS7 at 50 Mb/s after 100 ns of zeros, code 100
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

.include tests/cases/prbs7_50mbps.spice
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
save v(rf_out) v(vdd) i(vdd)
tran 20p 2700n
meas tran idd_avg avg i(vdd) from=100n to=2640n
let pavg_mw = -idd_avg*v(vdd)[0]*1e3
echo "pavg_mw = $&pavg_mw"
linearize v(rf_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stream.txt v(rf_out)
.endc
.end
