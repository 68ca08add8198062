keying: long ones around a single zero bit, then two short ones, at the trim code nearest 450 MHz
.include benches/macro_fixture.spice

* zeros from the operating point, a 60 ns one, one zero bit, a 60 ns one, then two 40 ns ones,
* each after one zero bit, and 60 ns of zeros; the falling edges land at different carrier
* phases, because the decay depends on the phase at which it starts
vdata data_src 0 pwl(0 0 20n 0 20.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 161.1n {vdd} 161.2n 0
+ 181.1n 0 181.2n {vdd} 220.6n {vdd} 220.7n 0 240.6n 0 240.7n {vdd} 281.7n {vdd} 281.8n 0)

.control
save v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
* trim to the code nearest 450 MHz
source benches/trim_sweep.ctl

tran 20p 345n
linearize v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata keying.txt v(rf_out) v(data) v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
