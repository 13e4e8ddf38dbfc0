millivolt-iq-sar whole converter on a tissue model, 16 conversions after reset

.param re=560 ri=820 cm=1.5n
.param f_exc=250k i_exc=1.98m phi_exc=-37
.param r_series=100
.param vref=1.0
.param tclk={1/640k}
.param t_clock_on=2u t_release=14.1u

.include $ROOT/circuits/sar_core.spice
.include $ROOT/benches/evaluation_guard.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsrc vrefsrc 0 pwl(0 0 1u {vref})
rref vrefsrc vref 10

* TISSUE AND EXCITATION
* i(t) = i_exc cos(2 pi f_exc t + phi_exc), pushed from tn into tp. It starts
* at its first zero crossing after 4 us, when the supplies have settled. The
* Cm branch (2.1 us) then settles for more than 8 time constants before the
* first sampling edge.
.param t_exc={(1 + (-phi_exc - 90)/360 - floor((-phi_exc - 90)/360)) / f_exc}
iexc tn tp sin(0 {i_exc} {f_exc} {t_exc})
rre tp tn {re}
rri tp tm {ri}
ccm tm tn {cm}
rcmp tp cm 200k
rcmn tn cm 200k
vcm cm 0 pwl(0 0 1u {vref/2})
rsp tp vinp {r_series}
rsn tn vinn {r_series}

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
aobserve [valid_d phase1_d phase0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [valid phase1 phase0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] to_record

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_control.vvp"] delay=150p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model to_record dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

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

* FIGURES FOR THE REFORMATTER
.csparam adc_f_exc={f_exc} adc_i_exc={i_exc} adc_phi_exc={phi_exc}
.param conversions=16
.csparam adc_re={re} adc_ri={ri} adc_cm={cm} adc_vref={vref} adc_conversions={conversions}
.csparam adc_series={r_series}
.csparam vhalf={vdd/2} vedge={0.9*vdd} t_release={t_release} evaluations={10*conversions}

.control
save v(xcore.comp_clk) v(xcore.xcomparator.lp) v(xcore.xcomparator.ln)
+ v(xcore.sample) v(valid) v(phase1) v(phase0) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) v(vdd)
+ v(xcore.xsampler.xp.boot) v(xcore.xsampler.xp.well) i(vdd) i(vrefsrc) v(vrefsrc)
* ngspice drops trtol to 1 once XSPICE devices are present, which doubles the
* run time here with no change in the codes. The usual 7 is restored.
set xtrtol=7
tran 50n 420u 0 25n

* UNDECIDED EVALUATIONS
* An evaluation is undecided when lp and ln are less than vdd/2 apart at the
* falling edge of the comparator clock, read where comp_clk has fallen to
* 0.9 vdd, before the reset devices start. A missing edge fails the measure,
* and with it the run.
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

* Measured here, not by .meas cards, because linearize would run those again
* on its own plot, where the converter's nodes are gone.
meas tran adc_t_first when v(xcore.sample)=$&vhalf fall=1 td=$&t_release
let boot = v(xcore.xsampler.xp.boot) - v(xcore.xsampler.xp.well)
meas tran boot_v find boot at=$&adc_t_first

.endc

.include $ROOT/benches/sampler_vmax.spice

.control
* INPUT KICK AT THE HOLD EDGE
* The lowest of vinp and vinn within 20 ns after each sampling edge. A failed
* edge measure voids the run, so no edge is skipped unseen.
let vin_low = (v(vinp) + v(vinn) - abs(v(vinp) - v(vinn))) / 2
let vin_min_mv = 1e3 * adc_vref
let edge = 1
while edge <= adc_conversions
  meas tran kick_t when v(xcore.sample)=$&vhalf fall=$&edge td=$&t_release
  let kick_t_end = kick_t + 20n
  meas tran kick_low min vin_low from=$&kick_t to=$&kick_t_end
  if 1e3 * kick_low < vin_min_mv
    let vin_min_mv = 1e3 * kick_low
  end
  let edge = edge + 1
end
print vin_min_mv

* ANALOG POWER
* Supply and reference power of everything but the logic, which runs in
* d_cosim and draws nothing, over conversions 1 and 2 (rising sample edges
* 2 to 4 after release).
meas tran t_power_start when v(xcore.sample)=$&vhalf rise=2 td=$&t_release
meas tran t_power_stop when v(xcore.sample)=$&vhalf rise=4 td=$&t_release
let p_supplies = -v(vdd) * i(vdd) - v(vrefsrc) * i(vrefsrc)
meas tran e_analog integ p_supplies from=$&t_power_start to=$&t_power_stop
let analog_uw = 1e6 * e_analog / (t_power_stop - t_power_start)
print analog_uw

print adc_f_exc adc_i_exc adc_phi_exc adc_re adc_ri adc_cm adc_vref adc_conversions adc_series

linearize v(valid) v(phase1) v(phase0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set wr_singlescale
set wr_vecnames
wrdata adc.txt v(valid) v(phase1) v(phase0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
