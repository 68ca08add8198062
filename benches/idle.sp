idle: data held at zero, supply current from a transient
.include benches/macro_fixture.spice

vdata data_src 0 0

.control
save i(vdd)
tran 1n 2u
let supply_ua = -i(vdd)*1e6
meas tran idd_ua avg supply_ua from=1u to=2u
.endc
.end
