Turvane fine bank alone: differential Q and capacitance at 4 GHz over every code

.param freq=4e9 common=0.6

* tank sides at the core's common mode, driven in antiphase
Vtp tp 0 DC {common} AC 0.5
Vtn tn 0 DC {common} AC 0.5 180
Vdd vdd 0 {vdd}
Vss vss 0 0

Vfine5 fine5 vss 0
Vfine4 fine4 vss 0
Vfine3 fine3 vss 0
Vfine2 fine2 vss 0
Vfine1 fine1 vss 0
Vfine0 fine0 vss 0

Xbank tp tn fine5 fine4 fine3 fine2 fine1 fine0 vdd vss tvn_bank_fine

.csparam supply={vdd}
.csparam freq={freq}

.control
set num_threads=1
let qs = vector(64)
let cs = vector(64)
let rises = vector(64)
let code = 0
while code < 64
  let bit = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vfine5 = bit
  let bit = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vfine4 = bit
  let bit = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vfine3 = bit
  let bit = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vfine2 = bit
  let bit = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vfine1 = bit
  let bit = supply * (code - 2 * floor(code / 2))
  alter vfine0 = bit
  ac lin 1 $&freq $&freq

  * differential admittance, current into tp less current into tn over 2 V of drive
  let y = (i(vtn) - i(vtp)) / 2
  let q = imag(y) / real(y)
  let c = imag(y) / (2 * pi * frequency)
  set qtext = "$&q"
  set ctext = "$&c"
  * Each code's rise over code 0 in fF keeps six digits of its own, which the steps need.
  if code = 0
    set basetext = "$&c"
  end
  let rise = (c - $basetext) * 1e15
  set risetext = "$&rise"
  setplot const
  destroy all
  let qs[code] = $qtext
  let cs[code] = $ctext
  let rises[code] = $risetext
  echo "code $&code q $qtext c $ctext"
  let code = code + 1
end

let q_min = vecmin(qs)
let c_min_ff = vecmin(cs) * 1e15
let c_max_ff = vecmax(cs) * 1e15
let c_span_ff = c_max_ff - c_min_ff
let code = 0
let q_min_code = -1
while code < 64
  if qs[code] = q_min
    if q_min_code < 0
      let q_min_code = code
    end
  end
  let code = code + 1
end
echo "q_min = $&q_min"
echo "q_min_code = $&q_min_code"
echo "c_min_ff = $&c_min_ff"
echo "c_max_ff = $&c_max_ff"
echo "c_span_ff = $&c_span_ff"
* Each bit's step per unit, switched on alone from code 0 and switched off alone from the full code.
* The spread is the larger of the two (largest less smallest over the mean), so a bit whose plate
* wiring loads its units more than the others' shows up.
let ons = vector(6)
let offs = vector(6)
let bit = 0
let weight = 1
while bit < 6
  let on = (rises[weight] - rises[0]) / weight
  let off = (rises[63] - rises[63 - weight]) / weight
  let ons[bit] = on
  let offs[bit] = off
  echo "step_on_ff_bit$&bit = $&on"
  echo "step_off_ff_bit$&bit = $&off"
  let bit = bit + 1
  let weight = weight * 2
end
let spread_on = (vecmax(ons) - vecmin(ons)) / mean(ons) * 100
let spread_off = (vecmax(offs) - vecmin(offs)) / mean(offs) * 100
let step_spread_pct = max(spread_on, spread_off)
echo "step_spread_on_pct = $&spread_on"
echo "step_spread_off_pct = $&spread_off"
echo "step_spread_pct = $&step_spread_pct"
.endc
.end
