millivolt-iq-sar droop of the held input over one real conversion each way

.param vref=1.0
.param tclk={1/640k}
.param t_clock_on=2u t_release=14.1u
* Conversion 0 holds +full scale. The input turns to -full scale early in the
* track of conversion 1, which starts about 18.3 clock cycles after release.
.param t_turn={t_release + 19*tclk}

.include $ROOT/circuits/sar_core.spice
.include $ROOT/benches/evaluation_guard.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsrc vrefsrc 0 pwl(0 0 1u {vref})
rref vrefsrc vref 10

* FULL-SCALE DC INPUT
vinpsrc inpsrc 0 pwl(0 {vref} {t_turn} {vref} {t_turn + 100n} 0)
vinnsrc innsrc 0 pwl(0 0 {t_turn} 0 {t_turn + 100n} {vref})
rsp inpsrc vinp 100
rsn innsrc vinn 100

* CLOCK AND RESET
vclk clksrc 0 pulse(0 {vdd} {t_clock_on} 1n 1n {tclk/2 - 1n} {tclk})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rrst rstsrc rst_n 50

* LOGIC
abridgein [clk rst_n comp_p comp_n] [clk_d rst_d compp_d compn_d] to_logic
acontrol [clk_d rst_d compp_d compn_d]
+ [sample_d cclk_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d phase1_d phase0_d] control
abridgeout [sample_d cclk_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d]
+ [sample_l cclk_l dac9_l dac8_l dac7_l dac6_l dac5_l dac4_l dac3_l dac2_l dac1_l dac0_l] to_analog

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_control.vvp"] delay=150p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* STEP GUARDS
* reset_sync releases on the second rising clk edge after rst_n, and cycle 0
* of conversion 0 begins on the third. The comparator evaluates in cycles 5
* to 14 of every conversion.
.param t_cycle0={t_clock_on + (floor((t_release - t_clock_on)/tclk) + 3)*tclk}
xguard5 evaluation_guard delay={t_cycle0 + 5*tclk} period={16*tclk}
xguard6 evaluation_guard delay={t_cycle0 + 6*tclk} period={16*tclk}
xguard7 evaluation_guard delay={t_cycle0 + 7*tclk} period={16*tclk}
xguard8 evaluation_guard delay={t_cycle0 + 8*tclk} period={16*tclk}
xguard9 evaluation_guard delay={t_cycle0 + 9*tclk} period={16*tclk}
xguard10 evaluation_guard delay={t_cycle0 + 10*tclk} period={16*tclk}
xguard11 evaluation_guard delay={t_cycle0 + 11*tclk} period={16*tclk}
xguard12 evaluation_guard delay={t_cycle0 + 12*tclk} period={16*tclk}
xguard13 evaluation_guard delay={t_cycle0 + 13*tclk} period={16*tclk}
xguard14 evaluation_guard delay={t_cycle0 + 14*tclk} period={16*tclk}

* CONVERTER
xcore vinp vinn sample_l cclk_l dac0_l dac1_l dac2_l dac3_l dac4_l dac5_l dac6_l dac7_l dac8_l dac9_l
+ comp_p comp_n vref vdd 0 sar_core

* The plates are read 100 ns after the sampling edge, while the DAC is still
* in the sample state, and again 500 ns after the DAC returns to it on the
* falling edge of cycle 15 (11 cycles after the sampling edge).
.csparam vhalf={vdd/2} vedge={0.9*vdd} t_release={t_release} lsb={vref/512}
.csparam t_settle=100n t_return={11*tclk + 500n}
.csparam evaluations=20

.control
save v(xcore.sample) v(xcore.topp) v(xcore.topn)
+ v(xcore.comp_clk) v(xcore.xcomparator.lp) v(xcore.xcomparator.ln)
set xtrtol=7
tran 50n 70u 0 25n

* UNDECIDED EVALUATIONS
* Both conversions, as in the adc bench
let latch = abs(v(xcore.xcomparator.lp) - v(xcore.xcomparator.ln))
let undecided = 0
let evaluation = 1
repeat $&evaluations
  meas tran latch_end find latch when v(xcore.comp_clk)=$&vedge fall=$&evaluation
  if latch_end < vhalf
    let undecided = undecided + 1
  end
  let evaluation = evaluation + 1
end
print undecided

meas tran t_first when v(xcore.sample)=$&vhalf fall=1 td=$&t_release
meas tran t_second when v(xcore.sample)=$&vhalf fall=2 td=$&t_release
let plates = v(xcore.topp) - v(xcore.topn)
let t_held_pos = t_first + t_settle
let t_back_pos = t_first + t_return
let t_held_neg = t_second + t_settle
let t_back_neg = t_second + t_return
meas tran held_pos find plates at=$&t_held_pos
meas tran back_pos find plates at=$&t_back_pos
meas tran held_neg find plates at=$&t_held_neg
meas tran back_neg find plates at=$&t_back_neg
let droop_pos_lsb = (back_pos - held_pos) / lsb
let droop_neg_lsb = (back_neg - held_neg) / lsb
let droop_lsb = abs(droop_pos_lsb)
if abs(droop_neg_lsb) > droop_lsb
  let droop_lsb = abs(droop_neg_lsb)
end
print held_pos held_neg droop_pos_lsb droop_neg_lsb droop_lsb
.endc

* Full-scale inputs of either sign, the sampler's largest stress
.include $ROOT/benches/sampler_vmax.spice
.end
