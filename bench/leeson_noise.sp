* forgeclapp leeson, second run: noise at the bases with the tail on at each edge's code
* (operating point only, the oscillator not started). bench/leeson.sh sets code_e0 to
* code_e7, f_osc_e0 to f_osc_e7 and f_tank_e0 to f_tank_e7 (Hz) with .csparam, edge =
* 2 band + (vtune 1.1 V). F changes fast with frequency near the resonance (1.8 at the
* tank's resonance, 2.6 at the tail-on small-signal peak 4% above it, tt, band 00, vtune
* 0.1 V, by hand), so it is read at the transients' oscillation frequency.
.control
alter venable_hold dc = $&logic_level
* values that cross an analysis live in vectors of the constant plot and change by element
let codes = vector(8)
let f_osc = vector(8)
let f_tank = vector(8)
let codes[0] = code_e0
let codes[1] = code_e1
let codes[2] = code_e2
let codes[3] = code_e3
let codes[4] = code_e4
let codes[5] = code_e5
let codes[6] = code_e6
let codes[7] = code_e7
let f_osc[0] = f_osc_e0
let f_osc[1] = f_osc_e1
let f_osc[2] = f_osc_e2
let f_osc[3] = f_osc_e3
let f_osc[4] = f_osc_e4
let f_osc[5] = f_osc_e5
let f_osc[6] = f_osc_e6
let f_osc[7] = f_osc_e7
let f_tank[0] = f_tank_e0
let f_tank[1] = f_tank_e1
let f_tank[2] = f_tank_e2
let f_tank[3] = f_tank_e3
let f_tank[4] = f_tank_e4
let f_tank[5] = f_tank_e5
let f_tank[6] = f_tank_e6
let f_tank[7] = f_tank_e7
let edge = 0
let band = 0
let bit0 = 0
let bit1 = 0
let tune = 0
let code = 0
let itail_ma = 0
let f_point = 0
let point = 0
while edge < 8
  let band[0] = floor(edge / 2 + 0.25)
  let bit1[0] = floor(band / 2 + 0.25)
  let bit0[0] = band - 2 * bit1
  let tune[0] = 0.1 + (edge - 2 * band)
  let code[0] = codes[edge]
  alter vband_word dc = $&band
  alter vtune dc = $&tune
  alter vcode_word dc = $&code
  op
  let itail_ma[0] = (i(vtail_p) + i(vtail_n)) * 1e3
  destroy all
  * every device's part at the oscillation frequency (used), then at the tank's resonance
  let point[0] = 0
  while point < 2
    let f_point[0] = f_osc[edge]
    if point = 1
      let f_point[0] = f_tank[edge]
    end
    noise v(bp,bn) iprobe lin 1 $&f_point $&f_point 1
    echo "leeson noise band $&bit1$&bit0 vtune $&tune code $&code itail_ma $&itail_ma at $&f_point"
    setplot noise1
    print all
    echo "leeson noise end"
    destroy all
    let point[0] = point + 1
  end
  let edge[0] = edge + 1
end
quit
.endc
