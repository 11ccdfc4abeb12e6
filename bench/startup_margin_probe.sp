* forgeclapp start-up margin probe: admittance at the bases, tail on and off, eight band edges
* Shared by bench/startup_margin.sp and tests/cases/startup_margin_known.sp. The including
* deck names the bases xdut.bp and xdut.bn, drives en from ven (high at the operating point,
* through en_source), vtune from the source vtune, and the band pins through rband0_high,
* rband0_low, rband1_high and rband1_low as bench/fixture.sp does.
*
* Both conductances are read at the tail-on crossing, where the susceptance rises through
* zero with the tail on (the parallel mode; it falls through zero at the series branch's
* resonance below). Start-up grows at that frequency, so the tank's own conductance is read
* there too, and G_tank - G_net is the pair's conductance alone. The pair's Clapp capacitance
* shrinks as its gm grows, so the tail lifts the crossing well above the tank's own (5.88
* against 5.60 GHz at band 00, vtune 0.1 V, typical), where the tank's conductance is about
* half of that at its own crossing. r_own_ohm, read at the tail-off crossing as the tank bench
* reads it, and margin_own, the design review's reading (finding X1) with it, are printed
* beside them for that reason.
* en low also turns the LO buffer off, which takes 2% of the tank's conductance away and
* leaves the margin 0.006 high (typical, band 00, vtune 0.1 V).

* Figures, each edge named band<band1><band0>_vtune_<0v1 or 1v1>:
* | figure                 | meaning                                          |
* |------------------------|--------------------------------------------------|
* | f_ghz_EDGE             | tail-on crossing                                 |
* | r_tank_ohm_EDGE        | 1 / Re(Y) with the tail off, at that crossing    |
* | g_net_ms_EDGE          | Re(Y) with the tail on                           |
* | margin_EDGE            | (G_tank - G_net) / G_tank                        |
* | f_off_ghz_EDGE         | tail-off crossing                                |
* | r_own_ohm_EDGE         | 1 / Re(Y) with the tail off, at its own crossing |
* | margin_own_EDGE        | (G_own - G_net) / G_own, G_own = 1 / r_own_ohm   |
* | margin_lowest_r        | margin at the edge of lowest r_tank_ohm          |
* | margin_min             | least margin of the eight edges                  |
* | margin_own_min         | least margin_own of the eight edges              |
* A failed measure prints no figure for its edge, and then neither summary figure.

* differential probe, 1 A into bp and out of bn
iprobe xdut.bn xdut.bp dc 0 ac 1

.control
* en's high level, set again after each tail-off run
op
let en_level = v(en_source)
set enhigh = "$&en_level"
destroy all
save v(xdut.bp) v(xdut.bn)

set failed = 0
set rlowest = 1e30
set marginlowest = 0
set marginleast = 1e30
set marginownleast = 1e30
foreach bit1 0 1
  foreach bit0 0 1
    if $bit0 = 1
      alter rband0_low = 1e9
      alter rband0_high = 1k
    else
      alter rband0_low = 1k
      alter rband0_high = 1e9
    end
    if $bit1 = 1
      alter rband1_low = 1e9
      alter rband1_high = 1k
    else
      alter rband1_low = 1k
      alter rband1_high = 1e9
    end
    foreach tune 0.1 1.1
      if $tune > 0.5
        set suffix = "_vtune_1v1"
      else
        set suffix = "_vtune_0v1"
      end
      set edge = "band$bit1$bit0$suffix"
      alter vtune dc = $tune

      * tail on
      alter ven dc = $enhigh
      ac lin 1001 3.5e9 7.5e9
      let admittance = 1 / (v(xdut.bp) - v(xdut.bn))
      let conductance = real(admittance)
      let susceptance = imag(admittance)
      * -1 marks a measure that failed
      let f_crossing = -1
      meas ac f_crossing when susceptance=0 rise=1
      if f_crossing < 0
        echo "error: $edge: the susceptance does not rise through zero with the tail on"
        set failed = 1
      else
        set crossing = "$&f_crossing"
        let g_net = 1e30
        meas ac g_net find conductance at=$crossing
        set gnet = "$&g_net"

        * tail off
        alter ven dc = 0
        ac lin 1001 3.5e9 7.5e9
        let admittance = 1 / (v(xdut.bp) - v(xdut.bn))
        let conductance = real(admittance)
        let susceptance = imag(admittance)
        let g_tank = 1e30
        meas ac g_tank find conductance at=$crossing
        let f_tail_off = -1
        meas ac f_tail_off when susceptance=0 rise=1
        let g_own = 1e30
        meas ac g_own find conductance at=f_tail_off
        if ($gnet > 1e29) | (g_tank > 1e29) | (f_tail_off < 0) | (g_own > 1e29)
          echo "error: $edge: a conductance was not read"
          set failed = 1
        else
          if (g_tank <= 0) | (g_own <= 0)
            echo "error: $edge: the tank's own conductance is not positive"
            set failed = 1
          else
            let f_ghz = $crossing / 1e9
            let r_tank_ohm = 1 / g_tank
            let g_net_ms = ($gnet) * 1e3
            let margin = (g_tank - ($gnet)) / g_tank
            echo "f_ghz_$edge = $&f_ghz"
            echo "r_tank_ohm_$edge = $&r_tank_ohm"
            echo "g_net_ms_$edge = $&g_net_ms"
            echo "margin_$edge = $&margin"
            let f_off_ghz = f_tail_off / 1e9
            let r_own_ohm = 1 / g_own
            echo "f_off_ghz_$edge = $&f_off_ghz"
            echo "r_own_ohm_$edge = $&r_own_ohm"
            let margin_own = (g_own - ($gnet)) / g_own
            echo "margin_own_$edge = $&margin_own"
            if r_tank_ohm < $rlowest
              set rlowest = "$&r_tank_ohm"
              set marginlowest = "$&margin"
            end
            if margin < $marginleast
              set marginleast = "$&margin"
            end
            if margin_own < $marginownleast
              set marginownleast = "$&margin_own"
            end
          end
        end
      end
      destroy all
    end
  end
end

if $failed = 0
  echo "margin_lowest_r = $marginlowest"
  echo "margin_min = $marginleast"
  echo "margin_own_min = $marginownleast"
  quit
else
  echo "error: a measure failed, so no summary figure"
  quit 1
end
.endc
