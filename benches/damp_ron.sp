damping switch on-resistance at the tank common mode
.include spice/tx_damp.spice

vgate damp 0 {vdd}
xdamp tank_p tank_n damp 0 tx_damp

* both ends 10 mV apart around the self-biased tank level of the stack at ss_cold
* (stack_gm v_tank_dc), from which the tank starts its decay
.param vcm = 0.742
vp tank_p 0 {vcm + 5m}
vn tank_n 0 {vcm - 5m}

.control
op
let ron_damp_ohm = 10m / i(vn)
echo "ron_damp_ohm = $&ron_damp_ohm"

* again at 0.85 V, where the tank settles once the switches are open at ss_cold
alter vp dc = 0.855
alter vn dc = 0.845
op
let ron_damp_settled_ohm = 10m / i(vn)
echo "ron_damp_settled_ohm = $&ron_damp_settled_ohm"
.endc
.end
