Sampler with its CDAC, drivers and comparator load, tracked and held at DC levels and on ramps

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/sar_core.spice
.param vref=1.0
.param tclk={1/640k}
.param period={16*tclk}
.param t_track={4.5*tclk}
.param t0=5u
.param slope=1e6

* Conversions 0 to 4 hold the DC levels below, 5 repeats 0 V with the MSB
* switched in hold, and 6 and 7 cross 0 V at the sampling edge on ramps of
* either sign, so that the pedestal is the same on both. Every conversion
* starts with a real track and a real sampling edge, so the hold bias is
* kicked as in the converter.
.param vd0=-1.0 vd1=-0.5 vd2=0 vd3=0.5 vd4=1.0

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsrc vrefsrc 0 pwl(0 0 1u {vref})
rref vrefsrc vref 10

* SAMPLE CLOCK
* Edges of 100 ps, as the logic's bridge gives them; the first track starts
* after 4 us of hold, which charges the boot capacitors.
vsample sample_in 0 pulse(0 {vdd} {t0} 100p 100p {t_track} {period})

* DAC
* Conversions 0 to 4 run the successive approximation of their level, as the
* logic would drive it, so the plates move toward mid-scale in every hold and
* the off switches see the voltage of a real conversion. The dac word is the
* sample state (dac9 alone high) in track. In the hold of conversion 5 it
* stays there, but dac9 falls for 10 us. Conversions 6 and 7 hold the sample
* state throughout.
.param lsb={vref/512}
.param code0={max(0, min(1023, floor(512 + vd0/lsb + 0.5)))}
.param code1={max(0, min(1023, floor(512 + vd1/lsb + 0.5)))}
.param code2={max(0, min(1023, floor(512 + vd2/lsb + 0.5)))}
.param code3={max(0, min(1023, floor(512 + vd3/lsb + 0.5)))}
.param code4={max(0, min(1023, floor(512 + vd4/lsb + 0.5)))}
.param t_msb={t0 + 5*period + t_track + 1u}

* Bit b is set on the falling clk edge of cycle 13 - b, takes its code's
* value on that of cycle 14 - b, and returns to its sample-state level on
* that of cycle 15, with 100 ps edges as from the logic's bridge.
.subckt sar_bit out b=0 first=0
.param k0={floor(code0/pow(2, b)) - 2*floor(code0/pow(2, b + 1))}
.param k1={floor(code1/pow(2, b)) - 2*floor(code1/pow(2, b + 1))}
.param k2={floor(code2/pow(2, b)) - 2*floor(code2/pow(2, b + 1))}
.param k3={floor(code3/pow(2, b)) - 2*floor(code3/pow(2, b + 1))}
.param k4={floor(code4/pow(2, b)) - 2*floor(code4/pow(2, b + 1))}
.param t_set={(13.5 - b)*tclk} t_keep={(14.5 - b)*tclk} t_back={15.5*tclk}
vbit out 0 pwl(0 0 1u {first*vdd}
+ {t0 + t_set} {first*vdd} {t0 + t_set + 100p} {vdd} {t0 + t_keep} {vdd} {t0 + t_keep + 100p} {k0*vdd}
+ {t0 + t_back} {k0*vdd} {t0 + t_back + 100p} {first*vdd}
+ {t0 + period + t_set} {first*vdd} {t0 + period + t_set + 100p} {vdd}
+ {t0 + period + t_keep} {vdd} {t0 + period + t_keep + 100p} {k1*vdd}
+ {t0 + period + t_back} {k1*vdd} {t0 + period + t_back + 100p} {first*vdd}
+ {t0 + 2*period + t_set} {first*vdd} {t0 + 2*period + t_set + 100p} {vdd}
+ {t0 + 2*period + t_keep} {vdd} {t0 + 2*period + t_keep + 100p} {k2*vdd}
+ {t0 + 2*period + t_back} {k2*vdd} {t0 + 2*period + t_back + 100p} {first*vdd}
+ {t0 + 3*period + t_set} {first*vdd} {t0 + 3*period + t_set + 100p} {vdd}
+ {t0 + 3*period + t_keep} {vdd} {t0 + 3*period + t_keep + 100p} {k3*vdd}
+ {t0 + 3*period + t_back} {k3*vdd} {t0 + 3*period + t_back + 100p} {first*vdd}
+ {t0 + 4*period + t_set} {first*vdd} {t0 + 4*period + t_set + 100p} {vdd}
+ {t0 + 4*period + t_keep} {vdd} {t0 + 4*period + t_keep + 100p} {k4*vdd}
+ {t0 + 4*period + t_back} {k4*vdd} {t0 + 4*period + t_back + 100p} {first*vdd}
+ {t_msb} {first*vdd} {t_msb + 100p} 0 {t_msb + 10u} 0 {t_msb + 10u + 100p} {first*vdd})
.ends

xbit0 dac0 sar_bit b=0
xbit1 dac1 sar_bit b=1
xbit2 dac2 sar_bit b=2
xbit3 dac3 sar_bit b=3
xbit4 dac4 sar_bit b=4
xbit5 dac5 sar_bit b=5
xbit6 dac6 sar_bit b=6
xbit7 dac7 sar_bit b=7
xbit8 dac8 sar_bit b=8
xbit9 dac9 sar_bit b=9 first=1
vcclk cclk 0 0

* INPUT
* Each level is set 200 ns into its track, through 100 ohm a side. The charge
* that the step draws gives the input capacitance in track, and the area
* between the input and the plate gives the track time constant.
.param t_edge0={t0 + t_track}
vinput vd 0 pwl(0 0
+ {t0 + 0*period + 200n} 0 {t0 + 0*period + 210n} {vd0}
+ {t0 + 1*period + 200n} {vd0} {t0 + 1*period + 210n} {vd1}
+ {t0 + 2*period + 200n} {vd1} {t0 + 2*period + 210n} {vd2}
+ {t0 + 3*period + 200n} {vd2} {t0 + 3*period + 210n} {vd3}
+ {t0 + 4*period + 200n} {vd3} {t0 + 4*period + 210n} {vd4}
+ {t0 + 5*period + 200n} {vd4} {t0 + 5*period + 210n} 0
+ {t0 + 6*period + 200n} 0 {t0 + 6*period + 210n} {-2*slope*200n}
+ {t_edge0 + 6*period - 200n} {-2*slope*200n} {t_edge0 + 6*period + 200n} {2*slope*200n}
+ {t0 + 7*period + 200n} {2*slope*200n} {t0 + 7*period + 210n} {2*slope*200n}
+ {t_edge0 + 7*period - 200n} {2*slope*200n} {t_edge0 + 7*period + 200n} {-2*slope*200n}
+ {t0 + 8*period + 200n} {-2*slope*200n} {t0 + 8*period + 210n} 0)
rvd vd 0 1meg
bsrcp srcp 0 v={vref/2 + v(vd)/2}
bsrcn srcn 0 v={vref/2 - v(vd)/2}
rsp srcp vinp 100
rsn srcn vinn 100

* The held plates are read 300 ns after the sampling edge, before the first
* decision moves the DAC, and again 500 ns after it has returned to the sample
* state on the falling edge of cycle 15.
.csparam t0={t0} period={period} t_msb={t_msb} slope={slope} vhalf={vdd/2} t_return={11*tclk + 500n}

* CONVERTER
xcore vinp vinn sample_in cclk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 comp_p comp_n vref vdd 0 sar_core

.control
save v(srcp) v(srcn) v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) v(xcore.sample) v(vref)
save v(xcore.bp0) v(xcore.bp1) v(xcore.bp2) v(xcore.bp3) v(xcore.bp4)
+ v(xcore.bp5) v(xcore.bp6) v(xcore.bp7) v(xcore.bp8) v(xcore.bp9)
save v(xcore.bn0) v(xcore.bn1) v(xcore.bn2) v(xcore.bn3) v(xcore.bn4)
+ v(xcore.bn5) v(xcore.bn6) v(xcore.bn7) v(xcore.bn8) v(xcore.bn9)
tran 5n 205u 0 100n

let conversion = 0
repeat 8
  let t_start = t0 + conversion*period
  meas tran edge when v(xcore.sample)=$&vhalf fall=1 td=$&t_start
  let sampler_edge$&conversion = edge
  let conversion = conversion + 1
end

* TRACK AND HOLD AT EACH DC LEVEL
* The step's charge through each bit leaves its bottom plate above the rail
* by the driver's drop, so the area of that drop over the step is R_i C_i of
* the bit, averaged over the levels. The drop is integrated for 300 ns, six
* time constants of the slowest driver that the model takes (50 ns).
foreach side p n
  let bit = 0
  repeat 10
    let sampler_bottom{$side}$&bit = 0
    let bit = bit + 1
  end
end
let conversion = 0
repeat 5
  let t_step = t0 + conversion*period + 200n
  let t_from = t_step - 5n
  let t_to = t_step + 60n
  let t_settled = t_step + 300n
  foreach side p n
    meas tran vin_from find v(vin{$side}) at=$&t_from
    meas tran vin_to find v(vin{$side}) at=$&t_to
    let current = (v(src{$side}) - v(vin{$side}))/100
    meas tran charge integ current from=$&t_from to=$&t_to
    let lag = v(vin{$side}) - v(xcore.top{$side})
    meas tran area integ lag from=$&t_from to=$&t_to
    let sampler_cin{$side}$&conversion = charge/(vin_to - vin_from)
    let sampler_tau{$side}$&conversion = area/(vin_to - vin_from)
    let sampler_vin{$side}$&conversion = vin_to
    print sampler_cin{$side}$&conversion sampler_tau{$side}$&conversion sampler_vin{$side}$&conversion
    let bit = 0
    repeat 10
      meas tran rail find v(xcore.b{$side}$&bit) at=$&t_from
      let drop = v(xcore.b{$side}$&bit) - rail
      meas tran drop_area integ drop from=$&t_from to=$&t_settled
      let sampler_bottom{$side}$&bit = sampler_bottom{$side}$&bit + drop_area/(vin_to - vin_from)/5
      let bit = bit + 1
    end
  end
  let held = v(xcore.topp) - v(xcore.topn)
  let input = v(srcp) - v(srcn)
  let t_after = sampler_edge$&conversion + 300n
  let t_end = sampler_edge$&conversion + t_return
  let t_start = t0 + conversion*period
  meas tran input_before find input when v(xcore.sample)=$&vhalf fall=1 td=$&t_start
  meas tran held_after find held at=$&t_after
  meas tran held_end find held at=$&t_end
  let sampler_input$&conversion = input_before
  let sampler_pedestal$&conversion = held_after - input_before
  let sampler_droop$&conversion = (held_end - held_after)/(t_end - t_after)
  print sampler_input$&conversion sampler_pedestal$&conversion sampler_droop$&conversion
  let conversion = conversion + 1
end

foreach side p n
  let bit = 0
  repeat 10
    print sampler_bottom{$side}$&bit
    let bit = bit + 1
  end
end

* MSB STEP IN HOLD
* The share of each plate's capacitance that the MSB holds.
let t_msb_before = t_msb - 100n
let t_msb_after = t_msb + 500n
foreach side p n
  meas tran top_before find v(xcore.top{$side}) at=$&t_msb_before
  meas tran top_after find v(xcore.top{$side}) at=$&t_msb_after
  meas tran vref_at find v(vref) at=$&t_msb_after
  let sampler_msb_share{$side} = abs(top_after - top_before)/vref_at
  print sampler_msb_share{$side}
end

* RAMPS THROUGH THE SAMPLING EDGE
* The input is read as the sample node crosses vdd/2, not at a time passed
* through a variable, to keep every digit of the edge.
let held = v(xcore.topp) - v(xcore.topn)
let input = v(vinp) - v(vinn)
let t_rise_start = t0 + 6*period
let t_fall_start = t0 + 7*period
let t_rise_after = sampler_edge6 + 300n
let t_fall_after = sampler_edge7 + 300n
meas tran rise_input find input when v(xcore.sample)=$&vhalf fall=1 td=$&t_rise_start
meas tran rise_held find held at=$&t_rise_after
meas tran fall_input find input when v(xcore.sample)=$&vhalf fall=1 td=$&t_fall_start
meas tran fall_held find held at=$&t_fall_after
let sampler_ramp_slope = 2*slope
let sampler_effective_delay = ((rise_held - rise_input) - (fall_held - fall_input))/(2*sampler_ramp_slope)
print sampler_effective_delay sampler_ramp_slope
.endc
.end
