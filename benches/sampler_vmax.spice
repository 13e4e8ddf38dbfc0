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
let sampler_worst = 0 * time
foreach side p n
  let pair = abs(v(xcore.xsampler.x{$side}.gate) - v(xcore.top{$side}))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.gate) - v(vin{$side}))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.gate) - v(xcore.xsampler.x{$side}.well))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.boot) - v(xcore.xsampler.x{$side}.well))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.boot) - v(xcore.xsampler.x{$side}.gate))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.boot) - v(vdd))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.gate) - v(vdd))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.gate) - v(xcore.xsampler.x{$side}.control))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.control) - v(xcore.xsampler.x{$side}.boot))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.control) - v(xcore.sample))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.control) - v(xcore.xsampler.x{$side}.well))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.control) - 0)
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.gate) - v(xcore.xsampler.x{$side}.middle))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.well) - v(vdd))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
  let pair = abs(v(xcore.xsampler.x{$side}.well) - v(xcore.sample))
  let sampler_worst = (sampler_worst + pair + abs(sampler_worst - pair)) / 2
end
meas tran sampler_vmax max sampler_worst
.endc
