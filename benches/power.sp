millivolt-iq-sar supply and reference power, mapped logic on transistors

.param re=560 ri=820 cm=1.5n
.param f_exc=250k i_exc=1.98m phi_exc=-37
.param vref=1.0
.param tclk={1/640k}
.param t_clock_on=2u t_release=14.1u

.include $ROOT/circuits/sar_core.spice
.include $ROOT/build/logic/sar_control_mapped.spice

* SUPPLIES AND REFERENCE
* A ramp of 100 ns or more stops ngspice in the isolated well diode of the
* sampler as vdd passes 0.2 to 0.3 V. The power window starts at conversion 1,
* so this bench steps through that range in 20 ns.
vdd vdd 0 pwl(0 0 20n {vdd})
vrefsrc vrefsrc 0 pwl(0 0 20n {vref})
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
vcm cm 0 pwl(0 0 20n {vref/2})
rsp tp vinp 100
rsn tn vinn 100

* CLOCK AND RESET
vclk clksrc 0 pulse(0 {vdd} {t_clock_on} 1n 1n {tclk/2 - 1n} {tclk})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rrst rstsrc rst_n 50

* LOGIC ON TRANSISTORS
xcontrol clk rst_n comp_p comp_n sample comp_clk dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid phase1 phase0 vdd 0 sar_control

* CONVERTER
xcore vinp vinn sample comp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9
+ comp_p comp_n vref vdd 0 sar_core

.csparam vhalf={vdd/2} t_release={t_release}

.control
save v(sample) v(vdd) i(vdd) v(vrefsrc) i(vrefsrc) v(valid)
tran 50n 95u 0 100n

* The SR latch of the comparator draws current from the ramp until its first
* decision, so the window is conversions 1 and 2 (rising sample edges 2 to 4).
meas tran t_start when v(sample)=$&vhalf rise=2 td=$&t_release
meas tran t_stop when v(sample)=$&vhalf rise=4 td=$&t_release
let p_vdd = -v(vdd) * i(vdd)
let p_vref = -v(vrefsrc) * i(vrefsrc)
meas tran e_vdd integ p_vdd from=$&t_start to=$&t_stop
meas tran e_vref integ p_vref from=$&t_start to=$&t_stop
let vdd_uw = 1e6 * e_vdd / (t_stop - t_start)
let vref_uw = 1e6 * e_vref / (t_stop - t_start)
let total_uw = vdd_uw + vref_uw
print vdd_uw vref_uw total_uw
.endc
.end
