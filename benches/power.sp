millivolt-iq-sar supply and reference power, mapped logic on transistors

.param re=560 ri=820 cm=1.5n
.param f_exc=250k i_exc=1.98m phi_exc=-37
.param vref=1.0
.param tclk={1/640k}
.param t_clock_on=0.5u t_release=7.2u

.include $ROOT/circuits/sar_core.spice
.include $ROOT/build/logic/sar_control_mapped.spice
.include $ROOT/benches/evaluation_guard.spice

* SUPPLIES AND REFERENCE
* A ramp of 100 ns or more stops ngspice in the isolated well diode of the
* sampler as vdd passes 0.2 to 0.3 V, so this bench steps through that range
* in 20 ns. The logic has its own supply at the same voltage.
vdd vdd 0 pwl(0 0 20n {vdd})
vlogic vdd_logic 0 pwl(0 0 20n {vdd})
vrefsrc vrefsrc 0 pwl(0 0 20n {vref})
rref vrefsrc vref 10

* TISSUE AND EXCITATION
* i(t) = i_exc cos(2 pi f_exc t + phi_exc), pushed from tn into tp. It starts
* at its first zero crossing after 4 us, so it has no step, and the Cm branch
* (2.1 us) settles for more than 15 time constants before conversion 1.
.param t_exc={(1 + (-phi_exc - 90)/360 - floor((-phi_exc - 90)/360)) / f_exc}
iexc tn tp sin(0 {i_exc} {f_exc} {t_exc})
rre tp tn {re}
rri tp tm {ri}
ccm tm tn {cm}
rcmp tp cm 200k
rcmn tn cm 200k
vcm cm 0 pwl(0 0 20n {vref/2})
rsp tp vinp 100
rsn tn vinn 100

* CLOCK AND RESET
* The boot capacitors are charged 30 ns into the run, so reset is held for
* only four clock cycles.
vclk clksrc 0 pulse(0 {vdd} {t_clock_on} 1n 1n {tclk/2 - 1n} {tclk})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rrst rstsrc rst_n 50

* LOGIC ON TRANSISTORS
xcontrol clk rst_n comp_p comp_n sample comp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid phase1 phase0 vdd_logic 0 sar_control

* CONVERTER
xcore vinp vinn sample comp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ comp_p comp_n vref vdd 0 sar_core

* EDGE GUARDS
* One large step through a clock edge into the mapped logic fails Newton, and
* each retry starts from the failed solution. These sources drive nothing but
* their own resistors and put time points 0.2 ns apart through every clk and
* rst_n edge, and 1 ns apart through the supply ramp.
vguardramp guardramp 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0
+ 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0)
rguardramp guardramp 0 1meg
vguardclk guardclk 0 pulse(0 1 {t_clock_on + 0.2n} 0.2n 0.2n 0.2n {tclk/2})
rguardclk guardclk 0 1meg
vguardrst guardrst 0 pwl(0 0 {t_release + 0.2n} 1 {t_release + 0.4n} 0 {t_release + 0.6n} 1
+ {t_release + 0.8n} 0 {t_release + 1.2n} 1 {t_release + 2n} 0)
rguardrst guardrst 0 1meg

* COMPARATOR GUARDS
* reset_sync releases on the second rising clk edge after rst_n, and cycle 0
* of conversion 0 begins on the third. The comparator evaluates in cycles 5
* to 14 of every conversion.
.param t_cycle0={t_clock_on + (floor((t_release - t_clock_on)/tclk) + 3)*tclk}
xguard5 evaluation_guard_typical delay={t_cycle0 + 5*tclk} period={16*tclk}
xguard6 evaluation_guard_typical delay={t_cycle0 + 6*tclk} period={16*tclk}
xguard7 evaluation_guard_typical delay={t_cycle0 + 7*tclk} period={16*tclk}
xguard8 evaluation_guard_typical delay={t_cycle0 + 8*tclk} period={16*tclk}
xguard9 evaluation_guard_typical delay={t_cycle0 + 9*tclk} period={16*tclk}
xguard10 evaluation_guard_typical delay={t_cycle0 + 10*tclk} period={16*tclk}
xguard11 evaluation_guard_typical delay={t_cycle0 + 11*tclk} period={16*tclk}
xguard12 evaluation_guard_typical delay={t_cycle0 + 12*tclk} period={16*tclk}
xguard13 evaluation_guard_typical delay={t_cycle0 + 13*tclk} period={16*tclk}
xguard14 evaluation_guard_typical delay={t_cycle0 + 14*tclk} period={16*tclk}

* The run covers conversions 0 to 4 and ends 0.5 us after the rising sample
* edge that closes conversion 4.
.param conversions=5
.csparam vhalf={vdd/2} vedge={0.9*vdd} t_release={t_release} evaluations={10*conversions}
.csparam t_end={t_cycle0 + 16*conversions*tclk + 0.5u}

.control
save v(sample) v(xcore.sample) v(xcore.comp_clk) v(xcore.xcomparator.lp) v(xcore.xcomparator.ln)
+ v(xcore.xsampler.xp.boot) v(xcore.xsampler.xp.well)
+ v(vdd) i(vdd) v(vdd_logic) i(vlogic) v(vrefsrc) i(vrefsrc)
tran 50n $&t_end 0 100n

* UNDECIDED EVALUATIONS
* An evaluation is undecided when lp and ln are less than vdd/2 apart at the
* falling edge of the comparator clock, read where comp_clk has fallen to
* 0.9 vdd, before the reset devices start. A missing edge fails the measure,
* and with it the run. The latch is read with find-when, not at a time passed
* through $&, which keeps six digits, so past 100 us the time moves by up to
* 0.5 ns and can land after the latch has been reset.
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

* BOOT CAPACITOR AT THE FIRST SAMPLING EDGE
meas tran t_first when v(xcore.sample)=$&vhalf fall=1 td=$&t_release
let boot = v(xcore.xsampler.xp.boot) - v(xcore.xsampler.xp.well)
meas tran boot_v find boot at=$&t_first

* POWER
* The SR latch of the comparator draws current from the ramp until its first
* decision, and the CDAC's energy depends on the carrier phase, so the window
* is the group of conversions 1 to 4 (rising sample edges 2 to 6).
meas tran t_start when v(sample)=$&vhalf rise=2 td=$&t_release
meas tran t_stop when v(sample)=$&vhalf rise=6 td=$&t_release
let p_vdd = -v(vdd) * i(vdd)
let p_vref = -v(vrefsrc) * i(vrefsrc)
let p_logic = -v(vdd_logic) * i(vlogic)
meas tran e_vdd integ p_vdd from=$&t_start to=$&t_stop
meas tran e_vref integ p_vref from=$&t_start to=$&t_stop
meas tran e_logic integ p_logic from=$&t_start to=$&t_stop
let vdd_uw = 1e6 * e_vdd / (t_stop - t_start)
let vref_uw = 1e6 * e_vref / (t_stop - t_start)
let logic_uw = 1e6 * e_logic / (t_stop - t_start)
let total_uw = vdd_uw + vref_uw + logic_uw
print vdd_uw vref_uw logic_uw total_uw
.endc
.end
