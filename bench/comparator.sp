comparator: 1 mV decisions of alternating sign at 50 MHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../design/comparator.sp
.include ../design/logic_driver.sp

.param vdd=1.5 vdd_logic=1.2
.param common_mode=0.3 overdrive=1m
.csparam half = {vdd_logic/2}

* supplies, the comparator's own one measured
vcomparator_supply vdd_comparator 0 {vdd_logic}
vdriver_supply vdd_driver 0 {vdd_logic}

* detector outputs, 1 kOhm each; the sign flips as each reset phase starts, so the
* comparator's input filter (2 kOhm, 1 pF) has 10 ns to settle, as det and rep have in use
vplus source_p 0 pulse({common_mode+overdrive/2} {common_mode-overdrive/2} 15n 100p 100p 19.9n 40n)
vminus source_n 0 pulse({common_mode-overdrive/2} {common_mode+overdrive/2} 15n 100p 100p 19.9n 40n)
rplus source_p inp 1k
rminus source_n inn 1k

* 50 MHz clock, first rising edge at 5 ns
vclock clock_source 0 pulse(0 {vdd_logic} 5n 100p 100p 9.9n 20n)
rclock clock_source clk 50

xcomparator vdd_comparator 0 inp inn clk decision comparator
xdriver vdd_driver 0 decision out logic_driver
cload out 0 20f

.save v(clk) v(out) i(vcomparator_supply)
.tran 1p 166n 0 5p

.control
run

* cycle k decides at 5 ns + k x 20 ns: high for even k, low for odd k
let worst = 0
let wrong = 0
let k = 0
while k < 8
  let edge = 5e-9 + 20e-9 * k
  let late = edge + 9.7e-9
  let held = edge + 19.5e-9
  let expect_high = (k % 2) eq 0

  let decided = -1
  meas tran decided find v(out) at=$&late
  let kept = -1
  meas tran kept find v(out) at=$&held
  if decided < -0.5 or kept < -0.5
    echo "comparator: level of cycle $&k not measured"
    let wrong = wrong + 1
  else
    if expect_high and (decided < half or kept < half)
      let wrong = wrong + 1
    end
    if not expect_high and (decided > half or kept > half)
      let wrong = wrong + 1
    end
  end

  * cycle 0 starts from an unknown latch state
  if k > 0
    let rises = k + 1
    let resolve = -1
    if expect_high
      meas tran resolve trig v(clk) val=$&half rise=$&rises targ v(out) val=$&half td=$&edge rise=1
    else
      meas tran resolve trig v(clk) val=$&half rise=$&rises targ v(out) val=$&half td=$&edge fall=1
    end
    if resolve < 0
      echo "comparator: no decision in cycle $&k"
      let worst = 1
    end
    if resolve > worst
      let worst = resolve
    end
  end
  let k = k + 1
end

* the supply sources current, so a positive average means no measurement
let current = 1
meas tran current avg i(vcomparator_supply) from=5n to=165n
if current > 0
  echo "comparator: supply current not measured"
end

let resolve_ns = worst * 1e9
let supply_ua = -current * 1e6
echo "resolve_ns = $&resolve_ns"
echo "wrong_decisions = $&wrong"
echo "supply_ua = $&supply_ua"

* Quit here, because batch mode otherwise runs the transient a second time.
quit
.endc

.end
