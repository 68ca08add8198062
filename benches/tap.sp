tap: squared carrier at the tap output, with the tap off and then on
.include benches/macro_fixture.spice

vdata data_src 0 pwl(0 0 5n 0 5.1n {vdd})

.control
save v(rf_out) v(tap) i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = @vdd[dc]

* off, as in every other bench
tran 20p 65n
linearize v(rf_out) v(tap) i(vdd)
wrdata tap_off.txt v(rf_out) v(tap) i(vdd)

* on, as during the trim search
alter vtap_en dc = $&supply
tran 20p 65n
linearize v(rf_out) v(tap) i(vdd)
wrdata tap_on.txt v(rf_out) v(tap) i(vdd)
.endc
.end
