CDAC and top-plate capacitances at 250 kHz, sampler in hold

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vref=1.0

* BOTTOM PLATES AT AC GROUND
.include $ROOT/benches/bottom_plates_ac.spice
vss vss 0 0

* TOP PLATES DRIVEN
vtopp topp 0 dc {vref/2} ac 1
vtopn topn 0 dc {vref/2} ac 1
xcdac topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vss cdac

.control
ac lin 1 250k 250k
let omega = 2*pi*250e3
foreach side p n
  let bit = 0
  repeat 10
    let cdac_c{$side}$&bit = abs(imag(i(vb{$side}$&bit)))/omega
    print cdac_c{$side}$&bit
    let bit = bit + 1
  end
  let cdac_total{$side} = abs(imag(i(vtop{$side})))/omega
  print cdac_total{$side}
end
.endc
.end
