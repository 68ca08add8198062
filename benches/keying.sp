keying: two long ones around a single zero bit, code 100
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

* zeros from the operating point, 150 ns one, one zero bit, 150 ns one, 100 ns of zeros
vdata data_src 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0 190n 0 190.1n {vdd} 340n {vdd} 340.1n 0)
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
save v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
tran 10p 440n
linearize v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata keying.txt v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
