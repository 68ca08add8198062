stack current and transconductance at the self-biased point
.include spice/tx_switch.spice
.include spice/tx_osc.spice
.include spice/coil.spice
.include spice/ook_tx.spice

vdd vdd 0 {vdd}
von on 0 {vdd}
vonb on_b 0 0

* self-biased stack, coil as the dc path
xswitch on on_b vtop vbot vdd 0 tx_switch
xosc vtop vbot tank_p tank_n vdd 0 tx_osc
xcoil tank_p tank_n coil l={tank_coil} q=30

* copy with the tank nodes forced, for the perturbation
vdd2 vdd2 0 {vdd}
vss2 vss2 0 0
xswitch2 on on_b vtop2 vbot2 vdd2 vss2 tx_switch
xosc2 vtop2 vbot2 tank_p2 tank_n2 vdd2 vss2 tx_osc
vp tank_p2 0 0.8
vn tank_n2 0 0.8

.control
op
let vp0 = v(tank_p)
let vn0 = v(tank_n)
let i_stack_ma = -1000 * i(vdd)
let vcm = (vp0 + vn0) / 2
let vhi = vp0 + 1m
let vlo = vp0 - 1m
let whi = vn0 + 1m
let wlo = vn0 - 1m
set i_stack = "$&i_stack_ma"
set vcm = "$&vcm"
set vhi = "$&vhi"
set vlo = "$&vlo"
set whi = "$&whi"
set wlo = "$&wlo"

* four 2 mV steps: differential (tank_p up, tank_n down) and common mode
alter vp dc = $vhi
alter vn dc = $wlo
op
set ip_d1 = "$&i(vdd2)"
set in_d1 = "$&i(vss2)"
alter vp dc = $vlo
alter vn dc = $whi
op
set ip_d2 = "$&i(vdd2)"
set in_d2 = "$&i(vss2)"
alter vp dc = $vhi
alter vn dc = $whi
op
set ip_c1 = "$&i(vdd2)"
set in_c1 = "$&i(vss2)"
alter vp dc = $vlo
alter vn dc = $wlo
op
set ip_c2 = "$&i(vdd2)"
set in_c2 = "$&i(vss2)"

* a step of the difference moves gate and drain apart, so it gives gm - gds, and
* a common step gives gm + gds; both are taken through the switch resistance
let dpd = ($ip_d2 - $ip_d1) / 2m
let dnd = ($in_d1 - $in_d2) / 2m
let dpc = ($ip_c1 - $ip_c2) / 2m
let dnc = ($in_c1 - $in_c2) / 2m
let gm_p_ms = 500 * (dpd + dpc)
let gm_n_ms = 500 * (dnd + dnc)
let gm_sum_ms = gm_n_ms + gm_p_ms
let gds_sum_ms = 500 * (dpc - dpd + dnc - dnd)
echo "i_stack_ma = $i_stack"
echo "gm_n_ms = $&gm_n_ms"
echo "gm_p_ms = $&gm_p_ms"
echo "gm_sum_ms = $&gm_sum_ms"
echo "gds_sum_ms = $&gds_sum_ms"
echo "v_tank_dc = $vcm"
.endc
.end
