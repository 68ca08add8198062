channel: carrier at each trim code, then code 100 again
.include benches/macro_fixture.spice

vdata data_src 0 pwl(0 0 10n 0 10.1n {vdd})

.csparam supply={vdd}

.control
save v(rf_out) v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7

* the trim pins move by alter on their sources, with no reset, so every code sees one mismatch draw
let codes = vector(9)
let codes[8] = 4
let index = 0
while index < 9
  let code = codes[index]
  let bit2 = floor(code/4)*supply
  let bit1 = (floor(code/2) - 2*floor(code/4))*supply
  let bit0 = (code - 2*floor(code/2))*supply
  alter vtrim2 dc = $&bit2
  alter vtrim1 dc = $&bit1
  alter vtrim0 dc = $&bit0
  tran 10p 160n
  linearize v(rf_out)
  if index < 8
    set record = channel_code{$&code}.txt
  else
    set record = channel_repeat.txt
  end
  wrdata $record v(rf_out)
  let index = index + 1
end
.endc
.end
