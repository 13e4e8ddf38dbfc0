Top-plate parasitic of the assembled core at 250 kHz, sampler in hold

* Each plate is driven in turn through a source on the core's own net while
* the other is held. Every bottom plate is held at AC ground by a source at
* its driver's level, and whatever flows into those sources is the array's
* bits. The rest counts: the array's wiring, the wires between the blocks,
* the switches and the comparator's input.

.include $ROOT/circuits/sar_core.spice

.param vref=1.0

vdd vdd 0 {vdd}
vref vref 0 {vref}
vinp vinp 0 {vref/2}
vinn vinn 0 {vref/2}

* Sampler in hold, comparator clock low, every dac input low, so each bp is
* at vref and each bn at 0
vsample sample_in 0 0
vclk comp_clk_in 0 0
xcore vinp vinn sample_in comp_clk_in 0 0 0 0 0 0 0 0 0 0 comp_p comp_n vref vdd 0 sar_core

* TOP PLATES
vtopp xcore.topp 0 dc {vref/2} ac 1
vtopn xcore.topn 0 dc {vref/2} ac 0

* BOTTOM PLATES
vbp0 xcore.bp0 0 {vref}
vbp1 xcore.bp1 0 {vref}
vbp2 xcore.bp2 0 {vref}
vbp3 xcore.bp3 0 {vref}
vbp4 xcore.bp4 0 {vref}
vbp5 xcore.bp5 0 {vref}
vbp6 xcore.bp6 0 {vref}
vbp7 xcore.bp7 0 {vref}
vbp8 xcore.bp8 0 {vref}
vbp9 xcore.bp9 0 {vref}
vbn0 xcore.bn0 0 0
vbn1 xcore.bn1 0 0
vbn2 xcore.bn2 0 0
vbn3 xcore.bn3 0 0
vbn4 xcore.bn4 0 0
vbn5 xcore.bn5 0 0
vbn6 xcore.bn6 0 0
vbn7 xcore.bn7 0 0
vbn8 xcore.bn8 0 0
vbn9 xcore.bn9 0 0

* The dummy's own capacitance cannot be read apart from vss, so it is taken
* as the single unit of bit 0.
.control
let omega = 2*pi*250e3
ac lin 1 250k 250k
let total_p = abs(imag(i(vtopp)))/omega
let bits_p = 0
let bit = 0
repeat 10
  let bits_p = bits_p + abs(imag(i(vbp$&bit)))/omega
  let bit = bit + 1
end
let unit_p = abs(imag(i(vbp0)))/omega
let top_parasitic_p_ff = (total_p - bits_p - unit_p)*1e15
set first = $curplot

alter vtopp acmag=0
alter vtopn acmag=1
ac lin 1 250k 250k
let total_n = abs(imag(i(vtopn)))/omega
let bits_n = 0
let bit = 0
repeat 10
  let bits_n = bits_n + abs(imag(i(vbn$&bit)))/omega
  let bit = bit + 1
end
let unit_n = abs(imag(i(vbn0)))/omega
let top_parasitic_n_ff = (total_n - bits_n - unit_n)*1e15

let top_parasitic_p_ff = {$first}.top_parasitic_p_ff
print top_parasitic_p_ff top_parasitic_n_ff
let top_parasitic_ff = (top_parasitic_p_ff + top_parasitic_n_ff + abs(top_parasitic_p_ff - top_parasitic_n_ff))/2
print top_parasitic_ff
.endc
.end
