tap: squared carrier at the tap output, with the tap off and then raised together with data
.include benches/macro_fixture.spice

vdata data_src 0 pwl(0 0 5n 0 5.1n {vdd})

.control
save v(rf_out) v(tap) v(tap_en) i(vdd) v(xdut.xtap.gate) v(xdut.xtap.square) v(xdut.xtap.head)
set wr_singlescale
set wr_vecnames
option numdgt=7

* off, as in every other bench
tran 20p 125n
linearize v(rf_out) v(tap) v(tap_en) i(vdd) v(xdut.xtap.gate) v(xdut.xtap.square) v(xdut.xtap.head)
wrdata tap_off.txt v(rf_out) v(tap) v(tap_en) i(vdd) v(xdut.xtap.gate) v(xdut.xtap.square) v(xdut.xtap.head)

* tap_en and data rise together from the off state; the trim search raises tap_en four
* reference clocks (125 ns) ahead of data, an order that this bench does not run
let enable = @vdata[pwl]
alter @vtap_en[pwl] = enable
tran 20p 125n
linearize v(rf_out) v(tap) v(tap_en) i(vdd) v(xdut.xtap.gate) v(xdut.xtap.square) v(xdut.xtap.head)
wrdata tap_on.txt v(rf_out) v(tap) v(tap_en) i(vdd) v(xdut.xtap.gate) v(xdut.xtap.square) v(xdut.xtap.head)
.endc
.end
