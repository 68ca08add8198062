model core: tx_core with its coil, match and tap, switch gates replayed from the driver bench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ook_tx.spice

vdd vdd 0 {vdd}

* the driver's edges as recorded with this load and its levels between them, through a small
* source resistance
.include $SIGNOFF_DIR/replay.spice
ron on_source on 5
ron_b on_b_source on_b 5
rdamp damp_source damp 5

vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

xcore on on_b damp trim0 trim1 trim2 tank_p tank_n vdd 0 tx_core
xtank tank_p tank_n coil l={tank_coil} q=30
xmatch tank_p tank_n rf_out 0 tx_match
rload rf_out 0 50
xtap tank_n 0 tap vdd 0 tx_tap
ctap tap 0 20f

* estimated wire loads of the top level
cw_on on 0 50f
cw_on_b on_b 0 50f
cw_damp damp 0 30f
cw_tank_p tank_p 0 60f
cw_tank_n tank_n 0 60f
cw_rf_out rf_out 0 100f

.control
save v(on) v(on_b) v(tank_p) v(tank_n) v(rf_out) i(vdd)
let supply = @vdd[dc]
set wr_singlescale
set wr_vecnames
option numdgt=7

* every code from the same operating point, trim pins set by alter
let code = 0
while code < 8
  let level = floor(code / 4) * supply
  alter vtrim2 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * supply
  alter vtrim1 dc = $&level
  let level = (code - 2 * floor(code / 2)) * supply
  alter vtrim0 dc = $&level
  tran 20p 100n
  linearize v(on) v(on_b) v(tank_p) v(tank_n) v(rf_out) i(vdd)
  set record = core{$&code}.txt
  wrdata $record v(on) v(on_b) v(tank_p) v(tank_n) v(rf_out) i(vdd)
  let code = code + 1
end
.endc
.end
