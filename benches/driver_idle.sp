idle supply current of the driver and the switch pair with data held at zero

.include spice/tx_driver.spice
.include spice/tx_switch.spice
.include spice/tx_osc.spice
.include spice/tx_damp.spice

* separate supplies, so the driver and the stack currents can be read apart
vdriver vdd_driver 0 {vdd}
vstack vdd_stack 0 {vdd}

vdata data_source 0 0
rdata data_source data 1k

xdut data on on_b damp vdd_driver 0 tx_driver
xswitch on on_b vtop vbot vdd_stack 0 tx_switch

* the oscillator pair in dc, its tank nodes joined as the coil joins them
xpair vtop vbot mid mid vdd_stack 0 tx_osc

* damping switches from the joined tank nodes to ground, as in the core
xdamp mid mid damp 0 tx_damp

.save i(vdriver) i(vstack)

.control
tran 1n 2u
meas tran driver_avg avg i(vdriver) from=1u to=2u
meas tran stack_avg avg i(vstack) from=1u to=2u
let idd_driver = -1e6 * driver_avg
let idd_switch = -1e6 * stack_avg
echo "idd_driver_ua = $&idd_driver"
echo "idd_switch_ua = $&idd_switch"
.endc

.end
