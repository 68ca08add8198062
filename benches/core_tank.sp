core tank: carrier per trim code, amplitudes, start-up and decay
.include spice/tx_driver.spice
.include spice/tx_switch.spice
.include spice/tx_osc.spice
.include spice/tx_damp.spice
.include spice/tx_trim.spice
.include spice/tx_kick.spice
.include spice/tx_core.spice
.include spice/coil.spice
.include spice/ook_tx.spice
.include spice/tx_match.spice

vdd vdd 0 {vdd}

* the driver has a supply of its own, so i(vdd) stays the current of the core
vdriver vdd_driver 0 {vdd}

* data pin behind 1 kohm, 100 ps edges: one from 2 ns to 52 ns
vdata data_source 0 pwl(0 0 2n 0 2.1n {vdd} 52n {vdd} 52.1n 0)
rdata data_source data 1k
xdriver data on on_b damp vdd_driver 0 tx_driver

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

xcore on on_b damp trim0 trim1 trim2 tank_p tank_n vdd 0 tx_core
xcoil tank_p tank_n coil l={tank_coil} q=30
xmatch tank_p tank_n rf_out 0 tx_match
rload rf_out 0 50

* estimated wire loads of the top level
cw_data data 0 10f
cw_on on 0 50f
cw_on_b on_b 0 50f
cw_damp damp 0 30f
cw_tank_p tank_p 0 60f
cw_tank_n tank_n 0 60f

.save v(vdd) v(tank_p) v(tank_n) v(rf_out) i(vdd) v(on) v(on_b)

.control
op
let supply = v(vdd)
set supply = "$&supply"

* codes 0 to 7, then code 3 again without a reset
foreach run 0 1 2 3 4 5 6 7 8
  let code = $run - 5 * floor($run / 8)
  let b2 = floor(code / 4)
  let b1 = floor((code - 4 * b2) / 2)
  let b0 = code - 4 * b2 - 2 * b1
  let level = $supply * b0
  alter vtrim0 dc = $&level
  let level = $supply * b1
  alter vtrim1 dc = $&level
  let level = $supply * b2
  alter vtrim2 dc = $&level
  tran 5p 62n 0 5p

  * carrier from rising zero crossings of the tank difference, 20 ns to 50 ns
  linearize v(tank_p) v(tank_n) v(rf_out) i(vdd) v(on) v(on_b)
  let len = length(time)
  let dt = time[1] - time[0]
  let vd = v(tank_p) - v(tank_n)
  let v0 = vd[0, len - 2]
  let v1 = vd[1, len - 1]
  let t0 = time[0, len - 2]
  let up = (v0 lt 0) * (v1 ge 0) * (t0 ge 20n) * (t0 le 50n)
  let tc = t0 - dt * v0 / (v1 - v0 + 1 - up)
  let ncross = mean(up) * length(up)
  let tfirst = vecmin(up * tc + (1 - up))
  let tlast = vecmax(up * tc)
  let freq = (ncross - 1) / (tlast - tfirst)
  let f_mhz = freq / 1e6
  set f$run = "$&f_mhz"
  if $run = 8
    echo "f_mhz_repeat = $&f_mhz"
  else
    echo "f_mhz_code$run = $&f_mhz"
  end

  if $run = 4
    * switch edges: midway between the on and on_b crossings of half supply
    let half = $supply / 2
    let a0 = v(on)[0, len - 2] - half
    let a1 = v(on)[1, len - 1] - half
    let b0 = v(on_b)[0, len - 2] - half
    let b1 = v(on_b)[1, len - 1] - half
    let on_up = (a0 lt 0) * (a1 ge 0)
    let on_down = (a0 ge 0) * (a1 lt 0)
    let onb_up = (b0 lt 0) * (b1 ge 0)
    let onb_down = (b0 ge 0) * (b1 lt 0)
    let ta = t0 - dt * a0 / (a1 - a0 + 1 - on_up - on_down)
    let tb = t0 - dt * b0 / (b1 - b0 + 1 - onb_up - onb_down)
    let t_close = (vecmin(on_up * ta + (1 - on_up)) + vecmin(onb_down * tb + (1 - onb_down))) / 2
    let t_open = (vecmin(on_down * ta + (1 - on_down)) + vecmin(onb_up * tb + (1 - onb_up))) / 2

    * current over whole carrier periods
    let charge = integ(i(vdd))
    let k1 = floor(tfirst / dt + 0.5)
    let k2 = floor(tlast / dt + 0.5)
    let i_on_ma = -1000 * (charge[k2] - charge[k1]) / (tlast - tfirst)
    echo "i_on_ma = $&i_on_ma"

    * envelope: twice the baseband magnitude at the carrier, averaged over one period
    let per = 1 / freq
    let n = floor(per / dt + 0.5)
    let tmid = time[0, len - 1 - n] + per / 2
    let settled = (tmid ge 40n) * (tmid le 50n)
    let cosine = cos(2 * pi * freq * time)
    let sine = sin(2 * pi * freq * time)

    let ci = integ(v(tank_p) * cosine)
    let si = integ(v(tank_p) * sine)
    let env_p = 2 * sqrt((ci[n, len - 1] - ci[0, len - 1 - n]) ^ 2 + (si[n, len - 1] - si[0, len - 1 - n]) ^ 2) / per
    let amp_p = mean(env_p * settled) / mean(settled)
    let ci = integ(v(tank_n) * cosine)
    let si = integ(v(tank_n) * sine)
    let env_n = 2 * sqrt((ci[n, len - 1] - ci[0, len - 1 - n]) ^ 2 + (si[n, len - 1] - si[0, len - 1 - n]) ^ 2) / per
    let amp_n = mean(env_n * settled) / mean(settled)
    let ci = integ(v(rf_out) * cosine)
    let si = integ(v(rf_out) * sine)
    let env_out = 2 * sqrt((ci[n, len - 1] - ci[0, len - 1 - n]) ^ 2 + (si[n, len - 1] - si[0, len - 1 - n]) ^ 2) / per
    let amp_out = mean(env_out * settled) / mean(settled)
    let ratio = amp_n / amp_p
    echo "amp_tank_p_v = $&amp_p"
    echo "amp_tank_n_v = $&amp_n"
    echo "amp_ratio_n_p = $&ratio"
    echo "amp_out_v = $&amp_out"

    * start: first envelope at 90% after the switches close
    let k = floor((t_close - per / 2) / dt)
    while env_p[k] lt 0.9 * amp_p
      let k = k + 1
    end
    let t_start_ns = (tmid[k] - t_close) * 1e9
    echo "t_start_ns = $&t_start_ns"

    * decay: last envelope above -30 dB after the switches open
    let k = length(tmid) - 1
    while env_p[k] lt amp_p / 31.6
      let k = k - 1
    end
    let t_decay_ns = (tmid[k] - t_open) * 1e9
    echo "t_decay_tank_ns = $&t_decay_ns"
    let k = length(tmid) - 1
    while env_out[k] lt amp_out / 31.6
      let k = k - 1
    end
    let t_decay_ns = (tmid[k] - t_open) * 1e9
    echo "t_decay_out_ns = $&t_decay_ns"
  end
end

* steps between adjacent codes
let fs = vector(8)
let fs[0] = $f0
let fs[1] = $f1
let fs[2] = $f2
let fs[3] = $f3
let fs[4] = $f4
let fs[5] = $f5
let fs[6] = $f6
let fs[7] = $f7
let steps = 100 * (fs[1, 7] / fs[0, 6] - 1)
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let span_pct = 100 * (fs[7] / fs[0] - 1)
let repeat_pct = 100 * ($f8 / $f3 - 1)
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "span_pct = $&span_pct"
echo "repeat_error_pct = $&repeat_pct"
.endc
.end
