idle supply current of the driver and the switch pair with data held at zero

.include spice/tx_driver.spice
.include spice/tx_switch.spice

* separate supplies, so the driver and the stack currents can be read apart
vdriver vdd_driver 0 {vdd}
vstack vdd_stack 0 {vdd}

vdata data_source 0 0
rdata data_source data 1k

xdut data on on_b damp vdd_driver 0 tx_driver
xswitch on on_b vtop vbot vdd_stack 0 tx_switch

* the oscillator pair in dc, a self-biased inverter drawing about 0.6 mA at ss_cold and 5 mA at tt
xpair_p mid mid vtop vdd_stack sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
xpair_n mid mid vbot 0 sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* damping switch, across the stand-in tank node
xdamp mid damp mid 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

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
