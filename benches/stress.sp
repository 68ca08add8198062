stress: device voltages over a long one and eight single-bit ones, at the trim code nearest 450 MHz
.include benches/macro_fixture.spice

* zeros from the operating point, a 60 ns one, then eight ones each after one zero bit and
* each an eighth of a carrier period longer than the last, so the falling edges sample the
* carrier phase around a whole period
vdata data_src 0 pwl(0 0 20n 0 20.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd}
+ 120.1n 0 140n 0 140.1n {vdd} 160.278n {vdd} 160.378n 0 180.278n 0 180.378n {vdd}
+ 200.833n {vdd} 200.933n 0 220.833n 0 220.933n {vdd} 241.667n {vdd} 241.767n 0 261.667n 0
+ 261.767n {vdd} 282.778n {vdd} 282.878n 0 302.778n 0 302.878n {vdd} 324.167n {vdd} 324.267n 0
+ 344.167n 0 344.267n {vdd} 365.833n {vdd} 365.933n 0 385.833n 0 385.933n {vdd} 407.778n {vdd}
+ 407.878n 0)

.control
save v(rf_out) v(data) v(vdd) i(vdd) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.vtop)
+ v(xdut.xcore.vbot) v(xdut.on) v(xdut.on_b) v(xdut.damp) v(trim0) v(trim1) v(trim2)
+ v(xdut.xcore.en0) v(xdut.xcore.en1) v(xdut.xcore.en2)
+ v(xdut.xcore.sw0p) v(xdut.xcore.sw0n) v(xdut.xcore.sw1p)
+ v(xdut.xcore.sw1n) v(xdut.xcore.sw2p) v(xdut.xcore.sw2n)
+ v(xdut.xdriver.on3) v(xdut.xdriver.onb2) v(xdut.xdriver.damp2)
* trim to the code nearest 450 MHz
source benches/trim_sweep.ctl

tran 20p 448n
let supply = -i(vdd)
linearize v(rf_out) v(data) v(vdd) supply v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.vtop)
+ v(xdut.xcore.vbot) v(xdut.on) v(xdut.on_b) v(xdut.damp) v(trim0) v(trim1) v(trim2)
+ v(xdut.xcore.en0) v(xdut.xcore.en1) v(xdut.xcore.en2)
+ v(xdut.xcore.sw0p) v(xdut.xcore.sw0n) v(xdut.xcore.sw1p)
+ v(xdut.xcore.sw1n) v(xdut.xcore.sw2p) v(xdut.xcore.sw2n)
+ v(xdut.xdriver.on3) v(xdut.xdriver.onb2) v(xdut.xdriver.damp2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stress.txt v(rf_out) v(data) v(vdd) supply v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.vtop)
+ v(xdut.xcore.vbot) v(xdut.on) v(xdut.on_b) v(xdut.damp) v(trim0) v(trim1) v(trim2)
+ v(xdut.xcore.en0) v(xdut.xcore.en1) v(xdut.xcore.en2)
+ v(xdut.xcore.sw0p) v(xdut.xcore.sw0n) v(xdut.xcore.sw1p)
+ v(xdut.xcore.sw1n) v(xdut.xcore.sw2p) v(xdut.xcore.sw2n)
+ v(xdut.xdriver.on3) v(xdut.xdriver.onb2) v(xdut.xdriver.damp2)
.endc
.end
