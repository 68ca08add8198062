stream100: PRBS7 at 100 Mb/s after 100 ns of zeros, at the trim code nearest 450 MHz
.include benches/macro_fixture.spice

.include tests/cases/prbs7_100mbps.spice

.control
save v(rf_out) v(vdd) i(vdd)
* trim to the code nearest 450 MHz
source benches/trim_sweep.ctl

tran 20p 1430n
let supply_mw = -i(vdd)*v(vdd)*1e3
meas tran pavg_mw avg supply_mw from=100n to=1370n
linearize v(rf_out)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stream100.txt v(rf_out)
.endc
.end
