* Largest voltage between two terminals of any sampler device, over a whole
* run of a deck that holds sar_core as xcore with inputs vinp and vinn. The
* deck includes this file after the .control block that runs the transient.
.save v(vinp) v(vinn) v(vdd) v(xcore.sample) v(xcore.topp) v(xcore.topn)
.save v(xcore.xsampler.xp.gate) v(xcore.xsampler.xp.boot) v(xcore.xsampler.xp.control)
.save v(xcore.xsampler.xp.well) v(xcore.xsampler.xp.middle)
.save v(xcore.xsampler.xn.gate) v(xcore.xsampler.xn.boot) v(xcore.xsampler.xn.control)
.save v(xcore.xsampler.xn.well) v(xcore.xsampler.xn.middle)

.control
* SAMPLER DEVICE VOLTAGES
* Only terminal pairs that hold a bootstrapped node (gate, boot, control), or
* the well, which dips below vss at the hold edge, can pass vdd. The largest
* of them over the whole run is kept sample by sample.
* Each inner net is named in full once: signoff carries a probe into an
* extracted core only where its path is written out.
let gate_p = v(xcore.xsampler.xp.gate)
let boot_p = v(xcore.xsampler.xp.boot)
let control_p = v(xcore.xsampler.xp.control)
let well_p = v(xcore.xsampler.xp.well)
let middle_p = v(xcore.xsampler.xp.middle)
let gate_n = v(xcore.xsampler.xn.gate)
let boot_n = v(xcore.xsampler.xn.boot)
let control_n = v(xcore.xsampler.xn.control)
let well_n = v(xcore.xsampler.xn.well)
let middle_n = v(xcore.xsampler.xn.middle)
let sampler_worst = 0 * time
foreach side p n
  let pair = abs(gate_{$side} - v(xcore.top{$side}))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(gate_{$side} - v(vin{$side}))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(gate_{$side} - well_{$side})
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(boot_{$side} - well_{$side})
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(boot_{$side} - gate_{$side})
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(boot_{$side} - v(vdd))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(gate_{$side} - v(vdd))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(gate_{$side} - control_{$side})
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(control_{$side} - boot_{$side})
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(control_{$side} - v(xcore.sample))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(control_{$side} - well_{$side})
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(control_{$side} - 0)
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(gate_{$side} - middle_{$side})
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(well_{$side} - v(vdd))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(well_{$side} - v(xcore.sample))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
end
meas tran sampler_vmax max sampler_worst
.endc
