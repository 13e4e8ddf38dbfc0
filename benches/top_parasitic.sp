Top-plate parasitic of the whole converter at 250 kHz, sampler in hold

* Two copies, so each plate is driven alone: copy a drives topp_a and holds
* topn_a, copy b the other way round. Everything but the units of the bits
* and the dummy counts: the array's wiring, the switch and the comparator.

vdd vdd 0 {vdd}
vsample sample 0 0
vclk clk 0 0
vinp vinp 0 {vref/2}
vinn vinn 0 {vref/2}

* BOTTOM PLATES AT AC GROUND
.include $ROOT/benches/bottom_plates_ac.spice

* TOP PLATES
vtopp_a topp_a 0 dc {vref/2} ac 1
vtopn_a topn_a 0 dc {vref/2} ac 0
vtopp_b topp_b 0 dc {vref/2} ac 0
vtopn_b topn_b 0 dc {vref/2} ac 1

* COPY A
xcdac_a topp_a topn_a bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 0 0 0 0 0 0 0 0 0 0 0 cdac
xsampler_a vinp vinn topp_a topn_a sample vdd 0 sampler
xcomparator_a topp_a topn_a clk outp_a outn_a vdd 0 comparator

* COPY B
xcdac_b topp_b topn_b 0 0 0 0 0 0 0 0 0 0 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 cdac
xsampler_b vinp vinn topp_b topn_b sample vdd 0 sampler
xcomparator_b topp_b topn_b clk outp_b outn_b vdd 0 comparator

* The dummy's own capacitance cannot be read apart from vss, so it is taken
* as the single unit of bit 0.
.control
ac lin 1 250k 250k
let omega = 2*pi*250e3
let total_p = abs(imag(i(vtopp_a)))/omega
let total_n = abs(imag(i(vtopn_b)))/omega
foreach side p n
  let bits = 0
  let bit = 0
  repeat 10
    let bits = bits + abs(imag(i(vb{$side}$&bit)))/omega
    let bit = bit + 1
  end
  let unit = abs(imag(i(vb{$side}0)))/omega
  let top_parasitic_{$side}_ff = (total_{$side} - bits - unit)*1e15
  print top_parasitic_{$side}_ff
end
let top_parasitic_ff = (top_parasitic_p_ff + top_parasitic_n_ff + abs(top_parasitic_p_ff - top_parasitic_n_ff))/2
print top_parasitic_ff
.endc
.end
