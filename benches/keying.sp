keying: long ones around a single zero bit, then two short ones, at the trim code nearest 450 MHz
.include benches/macro_fixture.spice

* zeros from the operating point, 150 ns one, one zero bit, 150 ns one, then two 40 ns ones,
* each after one zero bit, and 100 ns of zeros; the four falling edges land about a quarter of
* a carrier period apart in phase, because the decay depends on the phase at which it starts
vdata data_src 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0 190n 0 190.1n {vdd} 340n {vdd} 340.1n 0
+ 360n 0 360.1n {vdd} 399.45n {vdd} 399.55n 0 420n 0 420.1n {vdd} 460.55n {vdd} 460.65n 0)

.control
save v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
+ v(xdut.xcore.vtop) v(xdut.xcore.vbot) v(xdut.on) v(xdut.on_b) v(xdut.damp) v(vdd)
* trim to the code nearest 450 MHz
source benches/trim_sweep.ctl

tran 10p 560n
linearize v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
+ v(xdut.xcore.vtop) v(xdut.xcore.vbot) v(xdut.on) v(xdut.on_b) v(xdut.damp) v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata keying.txt v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
+ v(xdut.xcore.vtop) v(xdut.xcore.vbot) v(xdut.on) v(xdut.on_b) v(xdut.damp) v(vdd)
.endc
.end
