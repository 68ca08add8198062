driver delay, skew and damping order into one switch pair and the damping gate

.include spice/tx_driver.spice
.include spice/tx_switch.spice
.include spice/tx_osc.spice
.include spice/tx_damp.spice
.include spice/tx_kick.spice
.include spice/tx_trim.spice

* separate supplies, so the driver and the stack currents can be read apart
vdriver vdd_driver 0 {vdd}
vstack vdd_stack 0 {vdd}

* data pin behind 1 kohm, 100 ps edges
vdata data_source 0 pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)
rdata data_source data 1k

xdut data on on_b damp vdd_driver 0 tx_driver
xswitch on on_b vtop vbot vdd_stack 0 tx_switch

* the oscillator pair in dc, its tank nodes joined as the coil joins them
xpair vtop vbot mid mid vdd_stack 0 tx_osc

* damping switches from the joined tank nodes to ground, as in the core
xdamp mid mid damp 0 tx_damp

* the kick units on both switch gates, and the tank capacitance behind them at code 011
xkick on on_b mid mid tx_kick
xtrim mid mid trim0 trim1 trim2 en0 en1 en2 sw0p sw0n sw1p sw1n sw2p sw2n vdd_stack 0 tx_trim
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* replica switch for the gate voltages at which each switch starts to conduct
vreplica_supply vdd_replica 0 {vdd}
vreplica_on replica_on 0 0
vreplica_onb replica_onb 0 {vdd}
vreplica_top replica_top 0 {vdd/2}
vreplica_bot replica_bot 0 {vdd/2}
xreplica replica_on replica_onb replica_top replica_bot vdd_replica 0 tx_switch

.save v(vdd_stack) v(data) v(on) v(on_b) v(damp) i(vstack) i(vreplica_top) i(vreplica_bot)

.control
tran 1p 14n
let supply = v(vdd_stack)[0]
let half = supply / 2
meas tran stack_on avg i(vstack) from=7n to=7.9n
let threshold = -0.1 * stack_on
set supply = $&supply
set threshold = $&threshold

* a switch conducts once it passes a tenth of the stack current, half a supply across it
dc vreplica_on 0 $supply 1m
let footer = -i(vreplica_bot)
meas dc on_threshold when footer=$threshold rise=1
set on_threshold = $&on_threshold
dc vreplica_onb 0 $supply 1m
let header = i(vreplica_top)
meas dc onb_threshold when header=$threshold fall=1
set onb_threshold = $&onb_threshold
setplot tran1

* rising data edge at 2 ns
meas tran data_rise when v(data)=$&half rise=1
meas tran on_rise when v(on)=$&half rise=1
meas tran onb_fall when v(on_b)=$&half fall=1
meas tran damp_fall when v(damp)=$&half fall=1
meas tran footer_start when v(on)=$on_threshold rise=1
meas tran header_start when v(on_b)=$onb_threshold fall=1

* falling data edge at 8 ns
meas tran data_fall when v(data)=$&half fall=1
meas tran on_fall when v(on)=$&half fall=1
meas tran onb_rise when v(on_b)=$&half rise=1
meas tran damp_rise when v(damp)=$&half rise=1
meas tran footer_stop when v(on)=$on_threshold fall=1
meas tran header_stop when v(on_b)=$onb_threshold rise=1

let t_on_rise = 1e9 * (on_rise - data_rise)
let t_onb_fall = 1e9 * (onb_fall - data_rise)
let t_on_fall = 1e9 * (on_fall - data_fall)
let t_onb_rise = 1e9 * (onb_rise - data_fall)
let skew_rise = abs(on_rise - onb_fall)
let skew_fall = abs(on_fall - onb_rise)
let skew = 1e12 * (skew_rise + skew_fall + abs(skew_rise - skew_fall)) / 2
let t_damp_fall = 1e9 * (damp_fall - data_rise)
let t_damp_rise = 1e9 * (damp_rise - data_fall)

* damp must be at half swing before the first switch conducts, and again before the last
* switch opens, so that the coil's current leaves by the damping switches; damp_overlap is
* how long damp has been past half swing when the last switch opens
let conduct = (footer_start + header_start - abs(footer_start - header_start)) / 2
let open = (footer_stop + header_stop + abs(footer_stop - header_stop)) / 2
let damp_lead = 1e12 * (conduct - damp_fall)
let damp_overlap = 1e12 * (open - damp_rise)
let stack_ma = -1e3 * stack_on

echo "t_on_rise_ns = $&t_on_rise"
echo "t_on_fall_ns = $&t_on_fall"
echo "t_onb_rise_ns = $&t_onb_rise"
echo "t_onb_fall_ns = $&t_onb_fall"
echo "skew_ps = $&skew"
echo "t_damp_fall_ns = $&t_damp_fall"
echo "t_damp_rise_ns = $&t_damp_rise"
echo "damp_lead_ps = $&damp_lead"
echo "damp_overlap_ps = $&damp_overlap"
echo "stack_ma = $&stack_ma"
.endc

.end
