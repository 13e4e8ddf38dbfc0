millivolt-iq-sar comparator offset on the CDAC top plates

.param vref=1.0 cm=0.5
.param per={1/640k} thigh={per/2} t_first=2u
.param vd_first=-3m vd_step=0.5m
.csparam supply={vdd} vedge={0.9*vdd} vhalf={vdd/2} period={per} first_edge={t_first}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/evaluation_guard.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 0.5u {vdd})
vrefsrc vrefsrc 0 pwl(0 0 0.5u {vref})
rref vrefsrc vref 10

* PLATES
* The CDAC stands in its sample state (D = 512) with the bottom plates tied
* to vref and vss, as the drivers hold them, and no sampler. A transmission
* gate sets the plates while the clock is low and opens 100 ns before each
* rising edge, so they float through the evaluation as in a conversion and
* take the comparator's kickback.
xcdac topp topn vref vref vref vref vref vref vref vref vref 0
+ 0 0 0 0 0 0 0 0 0 vref 0 cdac
vcm cmsrc 0 pwl(0 0 0.5u {cm})
* The staircase steps halfway through each evaluation, while the gate is open.
bstair stair 0 v = {vd_first} + {vd_step}*max(0, floor((time - {t_first + thigh/2})/{per}) + 1)
bp sp 0 v = v(cmsrc) + v(stair)/2
bn sn 0 v = v(cmsrc) - v(stair)/2
rp sp ap 100
rn sn an 100
vset setsrc 0 pulse(0 {vdd} {t_first + thigh + 100n - per} 1n 1n {per - thigh - 201n} {per})
vsetb setbsrc 0 pulse({vdd} 0 {t_first + thigh + 100n - per} 1n 1n {per - thigh - 201n} {per})
rset setsrc set 50
rsetb setbsrc setb 50
xgpn ap set topp 0 sg13_lv_nmos w=2u l=0.13u
xgpp ap setb topp vdd sg13_lv_pmos w=4u l=0.13u
xgnn an set topn 0 sg13_lv_nmos w=2u l=0.13u
xgnp an setb topn vdd sg13_lv_pmos w=4u l=0.13u

* CLOCK
vclk clksrc 0 pulse(0 {vdd} {t_first - 0.5n} 1n 1n {thigh - 1n} {per})
rclk clksrc clk 50
xbcclk comp_clk clk vdd 0 sg13g2_buf_1
xwcclk comp_clk 0 cparasitic c=5f

* COMPARATOR AND ITS LOADS
xcomparator topp topn comp_clk outp outn vdd 0 comparator
xbcompp comp_p outp vdd 0 sg13g2_buf_1
xbcompn comp_n outn vdd 0 sg13g2_buf_1

xguard evaluation_guard delay={t_first} period={per}

.control
save v(comp_clk) v(comp_p) v(comp_n) v(xcomparator.lp) v(xcomparator.ln) v(stair) v(topp) v(topn)

* A coarse staircase of 13 evaluations across +-3 mV finds the step at which
* the decision turns. A fine one of 13 at 50 uV, from one fine step below
* that coarse step to one above it, reads the flip point. Either staircase
* must turn exactly once, from low to high. The fine one reaches past the
* coarse ends because an input within the simulator's error of the offset
* (0 V on the schematic) can decide either way on a second run. Each
* tran makes a new current plot, so what passes on to the next is kept in
* shell variables. Those are substituted once where a loop is parsed, so the
* loops inside count with vectors.
set first = -3m
set step = 0.5m
set count = 13
set pass = 1
set undecided_total = 0
repeat 2
  if $pass = 2
    alterparam vd_first = $first
    alterparam vd_step = $step
    reset
  end
  let tstop = first_edge + $count*period
  tran 1n $&tstop 0 25n

  * DECISIONS
  * An evaluation is read where comp_clk has fallen to 0.9 vdd, before the
  * reset devices start, and its input as the clock rises, after the plates
  * were let go. A missing edge fails the measure, and the run.
  let step = $step
  let count = $count
  let undecided = $undecided_total
  let faults = 0
  let latch = abs(v(xcomparator.lp) - v(xcomparator.ln))
  let decision = v(comp_p) - v(comp_n)
  let plates = v(topp) - v(topn)
  let flips = 0
  let previous = 0
  let previous_plates = 0
  let low = 1
  let high = -1
  let next_first = 0
  let evaluation = 1
  while evaluation <= count
    meas tran latch_end find latch when v(comp_clk)=$&vedge fall=$&evaluation
    meas tran decision_end find decision when v(comp_clk)=$&vedge fall=$&evaluation
    meas tran vd_set find v(stair) when v(comp_clk)=$&vhalf rise=$&evaluation
    meas tran vd_plates find plates when v(comp_clk)=$&vhalf rise=$&evaluation
    if latch_end < supply/2
      let undecided = undecided + 1
    end
    let sign = 0
    if decision_end > supply/2
      let sign = 1
    end
    if decision_end < -supply/2
      let sign = -1
    end
    if sign = 0
      let faults = faults + 1
    end
    if evaluation > 1 & sign <> previous
      let flips = flips + 1
      let next_first = vd_set - step
      let low = previous_plates
      let high = vd_plates
    end
    if evaluation = 1 & sign <> -1
      let faults = faults + 1
    end
    if evaluation = count & sign <> 1
      let faults = faults + 1
    end
    let previous = sign
    let previous_plates = vd_plates
    let evaluation = evaluation + 1
  end
  if flips <> 1
    let faults = faults + 1
  end
  echo "pass $pass: $&flips flips between $&low and $&high V, $&faults faults"
  if faults > 0
    echo "comparator_offset: error, the decisions do not turn once from low to high"
    quit 1
  end

  let step = step/10
  let next_first = next_first - step
  let pass = $pass + 1
  set first = "$&next_first"
  set step = "$&step"
  set count = 13
  set pass = "$&pass"
  set undecided_total = "$&undecided"
end

* The offset is the middle of the plate differences of the last low and the
* first high decision of the fine staircase.
let comparator_offset_v = (low + high)/2
let comparator_offset_step_v = high - low
let comparator_undecided = undecided
print comparator_offset_v comparator_offset_step_v comparator_undecided
.endc

.end
