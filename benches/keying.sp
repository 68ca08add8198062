keying: two long ones around a single zero bit, code 100
.include benches/macro_fixture.spice

* zeros from the operating point, 150 ns one, one zero bit, 150 ns one, 100 ns of zeros
vdata data_src 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0 190n 0 190.1n {vdd} 340n {vdd} 340.1n 0)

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
