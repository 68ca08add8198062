damping switch on-resistance, tank node to vss
.include spice/tx_damp.spice

vgate damp 0 {vdd}
xdamp tank_p tank_n damp 0 tx_damp

* each switch with 10 mV across it, where it holds its tank node once the switches open
vp tank_p 0 10m
vn tank_n 0 10m

.control
op
let ron_damp_ohm = -10m / i(vp)
echo "ron_damp_ohm = $&ron_damp_ohm"

* again at 0.2 V across each switch
alter vp dc = 0.2
op
let ron_damp_200mv_ohm = -0.2 / i(vp)
echo "ron_damp_200mv_ohm = $&ron_damp_200mv_ohm"
.endc
.end
