* supply, trim pins at code 100 through 1 kohm, the carrier tap off as in bypass, and the
* 50 ohm antenna
vdd vdd 0 {vdd}

rdata data_src data 1k

vtrim2 trim2_src 0 {vdd}
vtrim1 trim1_src 0 0
vtrim0 trim0_src 0 0
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* a PWL held at 0, so a bench can raise tap_en with alter @vtap_en[pwl]
vtap_en tap_en_src 0 pwl(0 0)
rtap_en tap_en_src tap_en 1k

xdut data trim2 trim1 trim0 tap_en rf_out tap vdd 0 ook_tx
rload rf_out 0 50

* the trim search's prescaler input and its wiring
ctap tap 0 20f
