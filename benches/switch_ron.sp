switch on-resistance at a 1 mA stack current

.include spice/tx_switch.spice

vsupply vdd 0 {vdd}

* gates fully on through small source resistors
von drive_on 0 {vdd}
ron drive_on on 10
vonb drive_onb 0 0
ronb drive_onb on_b 10

xdut on on_b vtop vbot vdd 0 tx_switch

* 1 mA through each switch, between the stack currents at ss_cold and tt
iheader vtop 0 1m
ifooter vdd vbot 1m

.control
op
let ron_header = (v(vdd) - v(vtop)) / 1m
let ron_footer = v(vbot) / 1m
echo "ron_header_ohm = $&ron_header"
echo "ron_footer_ohm = $&ron_footer"
.endc

.end
