*ng_script
.control
* vectors made here before the first transient live in the constant plot, so they outlast each run
setplot const
let sweep_stimulus = @vdata[pwl]
let sweep_supply = @vdd[dc]
if $?sweep_stop = 0
  set sweep_stop = 45n
end

* data rises at 10 ns and stays high, while the deck's stimulus is held aside and put back
* afterwards, so the deck's own transient still starts from zeros
let sweep_step = 0 * vector(6)
let sweep_step[2] = 10n
let sweep_step[4] = 10.1n
let sweep_step[5] = sweep_supply
alter @vdata[pwl] = sweep_step

* trim pins move by alter on their sources, with no reset, so every code sees one mismatch draw
let sweep_code = 0
let sweep_best = -1
let sweep_error = 100
let sweep_mhz = 0
while sweep_code < 8
  let sweep_level = floor(sweep_code / 4) * sweep_supply
  alter vtrim2 dc = $&sweep_level
  let sweep_level = (floor(sweep_code / 2) - 2 * floor(sweep_code / 4)) * sweep_supply
  alter vtrim1 dc = $&sweep_level
  let sweep_level = (sweep_code - 2 * floor(sweep_code / 2)) * sweep_supply
  alter vtrim0 dc = $&sweep_level
  tran 20p $sweep_stop
  linearize v(rf_out)
  * a deck that sets sweep_record keeps every code's record
  if $?sweep_record
    set sweep_file = {$sweep_record}{$&sweep_code}.txt
    wrdata $sweep_file v(rf_out)
  end

  * rising zero crossings over 20 ns that end 2 ns before the record does
  let len = length(time)
  let dt = time[1] - time[0]
  let stop = time[len - 1] - 2n
  let inside = (time ge stop - 20n) * (time le stop)
  let wave = v(rf_out) - mean(v(rf_out) * inside) / mean(inside)
  let before = wave[0, len - 2]
  let after = wave[1, len - 1]
  let rising = (before lt 0) * (after ge 0) * inside[0, len - 2] * inside[1, len - 1]
  let crossing = time[0, len - 2] - dt * before / (after - before + 1 - rising)
  let count = mean(rising) * length(rising)
  let amplitude = sqrt(2 * mean(wave * wave * inside) / mean(inside))

  * period from a straight-line fit of crossing time against crossing number
  if count ge 5
    let first = vecmin(rising * crossing + (1 - rising))
    let rough = (count - 1) / (vecmax(rising * crossing) - first)
    let number = rising * floor((crossing - first) * rough + 0.5)
    let offset = rising * (crossing - first)
    let sum_n = mean(number) * length(number)
    let sum_t = mean(offset) * length(offset)
    let sum_nn = mean(number * number) * length(number)
    let sum_nt = mean(number * offset) * length(number)
    let frequency = (count * sum_nn - sum_n * sum_n) / (count * sum_nt - sum_n * sum_t)
    let error = 100 * abs(frequency / 450e6 - 1)
    let running = (amplitude ge 0.1) * (frequency ge 300e6) * (frequency le 600e6)
    if running * (error lt sweep_error)
      let sweep_best = sweep_code
      let sweep_error = error
      let sweep_mhz = frequency / 1e6
    end
  end
  let sweep_code = sweep_code + 1
end
alter @vdata[pwl] = sweep_stimulus

* the code nearest 450 MHz, lower code on a tie
if sweep_best lt 0
  echo "error: the carrier runs at no trim code"
  quit 1
end
let sweep_level = floor(sweep_best / 4) * sweep_supply
alter vtrim2 dc = $&sweep_level
let sweep_level = (floor(sweep_best / 2) - 2 * floor(sweep_best / 4)) * sweep_supply
alter vtrim1 dc = $&sweep_level
let sweep_level = (sweep_best - 2 * floor(sweep_best / 2)) * sweep_supply
alter vtrim0 dc = $&sweep_level
echo "code = $&sweep_best"
echo "f_trimmed_mhz = $&sweep_mhz"
.endc
