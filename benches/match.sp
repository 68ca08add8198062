match: input admittance of the L-section at 450 MHz, and the balance capacitor
.include spice/tx_match.spice
.include spice/coil.spice

vdd vdd 0 {vdd}

* tank_p side, 50 ohm antenna
iin 0 in dc 0 ac 1
ibal 0 bal dc 0 ac 1

* dc paths for the operating point
rin in 0 1g
rbal bal 0 1g

xmatch in bal out 0 tx_match
rload out 0 50

.control
ac lin 1 450e6 450e6
let omega = 2*pi*450e6
let yin = 1/v(in)
let ybal = 1/v(bal)
let r_in_ohm = 1/real(yin)
let c_in_pf = imag(yin)/omega*1e12
let c_bal_pf = imag(ybal)/omega*1e12
let balance_pct = (c_bal_pf - c_in_pf)/c_in_pf*100
let loss_db = -20*log10(abs(v(out))/abs(v(in))*sqrt(r_in_ohm/50))
echo "r_in_ohm = $&r_in_ohm"
echo "c_in_pf = $&c_in_pf"
echo "c_bal_pf = $&c_bal_pf"
echo "balance_pct = $&balance_pct"
echo "loss_db = $&loss_db"
.endc
.end
