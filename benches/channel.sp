channel: carrier at each trim code, then code 100 again
.include benches/macro_fixture.spice

vdata data_src 0 pwl(0 0 10n 0 10.1n {vdd})

.csparam supply={vdd}

.control
save v(rf_out)
set wr_singlescale
set wr_vecnames
option numdgt=7

* 60 ns on per code, each record kept for the measurement script
set sweep_stop = 70n
set sweep_record = channel_code
source benches/trim_sweep.ctl

* code 100 again, still without a reset
alter vtrim2 dc = $&supply
alter vtrim1 dc = 0
alter vtrim0 dc = 0
tran 20p 70n
linearize v(rf_out)
wrdata channel_repeat.txt v(rf_out)
.endc
.end
