millivolt-iq-sar comparator input noise, an estimate from .noise

* ngspice has no periodic noise analysis, and its devices are silent in a
* transient, so this is an estimate. The integration time t_int is taken
* from a transient of one evaluation. A second comparator is then biased as
* it is halfway through that integration, and .noise refers the noise at
* its integrating nodes xp and xn to the input. The density is integrated
* up to 1/(2 t_int), the noise bandwidth of an integrator that runs for
* t_int.

.param vref=1.0 cm=0.5 vd=1m
.param per={1/640k} thigh={per/2} t_first=1u
.param hold_x=0 hold_l=0 noise_clock=0 hold_inductance=1n
.csparam supply={vdd} vhalf={vdd/2} first_edge={t_first}
.csparam common_mode={cm}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/evaluation_guard.spice
.options sparse    $ KLU breaks .noise

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 0.5u {vdd})
vrefsrc vrefsrc 0 pwl(0 0 0.5u {vref})
rref vrefsrc vref 10

* INTEGRATION TIME
* One evaluation at 1 mV from plates on the CDAC in its sample state
xcdac topp topn vref vref vref vref vref vref vref vref vref 0
+ 0 0 0 0 0 0 0 0 0 vref 0 cdac
vp sp 0 pwl(0 0 0.5u {cm + vd/2})
vn sn 0 pwl(0 0 0.5u {cm - vd/2})
rp sp topp 100
rn sn topn 100
vclk clksrc 0 pulse(0 {vdd} {t_first - 0.5n} 1n 1n {thigh - 1n} {per})
rclk clksrc clk 50
xbcclk comp_clk clk vdd 0 sg13g2_buf_1
xwcclk comp_clk 0 cparasitic c=5f
xcomparator topp topn comp_clk outp outn vdd 0 comparator
xbcompp comp_p outp vdd 0 sg13g2_buf_1
xbcompn comp_n outn vdd 0 sg13g2_buf_1
xguard evaluation_guard delay={t_first} period={per}

* BIASED COMPARATOR
* It has its own steady supply, since the ramped one is at 0 V in an
* operating point. For the noise its clock is held high, and 1 GH inductors
* hold xp, xn, lp and ln at their levels halfway through the integration.
* They are noiseless and open at every frequency of the analysis, so all the
* noise current stays on the nodes. Through the transient it is held in
* reset on 1 nH, because a gigahenry that carries current stops the
* transient at its first step.
vddnoise nvdd 0 {vdd}
vnoise ninp 0 dc {cm} ac 1
vnoisen ninn 0 dc {cm}
vnoiseclock nclk 0 {noise_clock}
xnoise ninp ninn nclk noutp noutn nvdd 0 comparator
xbnoisep nbufp noutp nvdd 0 sg13g2_buf_1
xbnoisen nbufn noutn nvdd 0 sg13g2_buf_1
vholdx holdx 0 {hold_x}
vholdl holdl 0 {hold_l}
lxp xnoise.xp holdx {hold_inductance}
lxn xnoise.xn holdx {hold_inductance}
llp xnoise.lp holdl {hold_inductance}
lln xnoise.ln holdl {hold_inductance}

* TEMPERATURE FOR THE CHECK
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1meg

.control
save v(comp_clk) v(xcomparator.xp) v(xcomparator.xn) v(xcomparator.lp) v(xcomparator.ln)

* INTEGRATION TIME
* From the rising clock at the comparator to the moment the common mode of
* lp and ln reaches 0.1 V, where the latch PMOS conduct and regeneration
* begins (the latch split grows from there at every corner).
let tstop = first_edge + 100n
tran 0.1n $&tstop 0 10n
let lcm = (v(xcomparator.lp) + v(xcomparator.ln))/2
let xcm = (v(xcomparator.xp) + v(xcomparator.xn))/2
let latch = abs(v(xcomparator.lp) - v(xcomparator.ln))
meas tran t_clock when v(comp_clk)=$&vhalf rise=1
meas tran t_latch when lcm=0.1 rise=1 td=$&t_clock
let comparator_integration_s = t_latch - t_clock
let t_middle = t_clock + comparator_integration_s/2
meas tran x_middle find xcm at=$&t_middle
meas tran l_middle find lcm at=$&t_middle
* UNDECIDED
* lp and ln less than half the supply apart at the end, 100 ns after the edge
meas tran split_end find latch at=$&tstop
let comparator_undecided = 0
if split_end < supply/2
  let comparator_undecided = 1
end

let bandwidth = 1/(2*comparator_integration_s)
let lowest = bandwidth*1e-7
let highest = bandwidth*1.000001
set bandwidth = "$&bandwidth"
set lowest = "$&lowest"
set highest = "$&highest"
set integration = "$&comparator_integration_s"
set undecided = "$&comparator_undecided"

alterparam hold_x = $&x_middle
alterparam hold_l = $&l_middle
alterparam noise_clock = $&supply
alterparam hold_inductance = 1g
reset

* PAIR TRANSCONDUCTANCE
* For the check against 4 k T gamma / gm: the inductor currents are the
* drain currents of the two halves at the held drain voltages.
let low = common_mode - 0.5m
let high = common_mode + 0.5m
dc vnoise $&low $&high 1m
let gm = abs((lxp#branch[1] - lxn#branch[1]) - (lxp#branch[0] - lxn#branch[0]))/1m
let kelvin = v(kelvin)[0]
set gm = "$&gm"
set kelvin = "$&kelvin"

* NOISE
* The sweep runs over seven decades below the bandwidth, so that it ends on
* it, and from below the 39 Hz that a record of 1024 conversions resolves,
* because flicker noise reaches the codes as a slowly moving offset.
noise v(xnoise.xp, xnoise.xn) vnoise dec 20 $lowest $highest
setplot noise1
let comparator_noise_top_hz = frequency[length(frequency) - 1]
set top = "$&comparator_noise_top_hz"
setplot noise2
let comparator_noise_top_hz = $top
let comparator_noise_v = inoise_total
let comparator_integration_s = $integration
let comparator_undecided = $undecided
let comparator_pair_gm_s = $gm
let comparator_thermal_v = sqrt(2*4*1.380649e-23*$kelvin/comparator_pair_gm_s*$bandwidth)
print comparator_noise_v comparator_integration_s comparator_undecided
print comparator_pair_gm_s comparator_thermal_v comparator_noise_top_hz
.endc

.end
