* forgeclapp leeson, first run: tank Q and resistance at every band edge (tail off, as the
* tank bench does), then the code that gives 0.8 Vppd at the bases at each edge and the
* oscillation frequency there, from two transients. Included after bench/leeson.sp.
.control
save v(bp) v(bn)
* Values that cross an analysis live in these vectors of the constant plot and change by
* element, since a plain let after an analysis makes a new vector in its plot. Each
* analysis's plot is destroyed once read: with all of them kept, ngspice crashed in the
* sixteenth transient.
let target_vppd = 0.8
let band = 0
let tune_index = 0
let tune = 0
let bit0 = 0
let bit1 = 0
let offset = 0
let run = 0
let code = 0
let codes = vector(2)
let swings = vector(2)
let f_runs = vector(2)
while band < 4
  alter vband_word dc = $&band
  let bit1[0] = floor(band / 2 + 0.25)
  let bit0[0] = band - 2 * bit1
  let tune_index[0] = 0
  while tune_index < 2
    let tune[0] = 0.1 + tune_index
    alter vtune dc = $&tune
    alter vcode_word dc = 0

    * tank: Q = (f/2) dphi/df at the parallel resonance, R = |Z| there
    ac lin 801 4e9 7e9
    let z = v(bp) - v(bn)
    let phase = cph(z)
    meas ac f_zero when phase=0 fall=1
    let magnitude = mag(z)
    meas ac r_bases find magnitude at=f_zero
    let df = 1e6
    meas ac phase_below find phase at=f_zero-df
    meas ac phase_above find phase at=f_zero+df
    let q = f_zero / 2 * abs(phase_above - phase_below) / (2 * df)
    let f_ghz = f_zero / 1e9
    echo "leeson band $&bit1$&bit0 vtune $&tune f_ghz $&f_ghz q $&q r_ohm $&r_bases"
    destroy all

    * code for the target swing: the DAC gives 17 units, 27 in band 00, plus the code,
    * 0.13 mA a unit at tt; a first transient at code 8, a second at the code that a
    * swing proportional to the units would need, then a line through the two
    let offset[0] = 17
    if band = 0
      let offset[0] = 27
    end
    let codes[0] = 8
    let run[0] = 0
    while run < 2
      let code[0] = codes[run]
      alter vcode_word dc = $&code
      tran 2p 40n 0 4p
      let base = v(bp) - v(bn)
      meas tran swing_early pp base from=28n to=32n
      meas tran swing_late pp base from=36n to=40n
      * oscillation frequency over 25 cycles
      meas tran first_rise when base=0 rise=1 from=32n
      meas tran last_rise when base=0 rise=26 from=32n
      let f_osc = 25 / (last_rise - first_rise)
      let swings[run] = swing_late
      let f_runs[run] = f_osc
      echo "leeson band $&bit1$&bit0 vtune $&tune code $&code swing_early $&swing_early swing_late $&swing_late f_osc $&f_osc"
      if run = 0
        let units = offset + codes[0]
        let seen = swing_late
        if seen < 0.1
          let seen = 0.1
        end
        let next = floor(units * target_vppd / seen + 0.5) - offset
        if next > codes[0] + 12
          let next = codes[0] + 12
        end
        if next = codes[0]
          let next = codes[0] + 2
          if swing_late > target_vppd
            let next = codes[0] - 2
          end
        end
        if next > 31
          let next = 31
        end
        if next < 0
          let next = 0
        end
        let codes[1] = next
      end
      destroy all
      let run[0] = run + 1
    end
    let slope = (swings[1] - swings[0]) / (codes[1] - codes[0])
    let code_target = codes[0] + (target_vppd - swings[0]) / slope
    let code_cal = floor(code_target + 0.5)
    if code_cal > 31
      let code_cal = 31
    end
    if code_cal < 0
      let code_cal = 0
    end
    let f_cal = f_runs[0] + (code_cal - codes[0]) * (f_runs[1] - f_runs[0]) / (codes[1] - codes[0])
    echo "leeson band $&bit1$&bit0 vtune $&tune code_target $&code_target code_cal $&code_cal f_cal $&f_cal"
    let tune_index[0] = tune_index + 1
  end
  let band[0] = band + 1
end
quit
.endc
