CDAC bottom-plate coupling between the bits of one side at 250 kHz

* Each bottom plate of a side is driven alone, with every other net at AC
* ground, and the currents into the higher bits of the same side give the
* capacitance of each pair once.

* BOTTOM PLATES AND TOP PLATES AT AC GROUND
.include $ROOT/benches/bottom_plates_ac.spice
vtopp topp 0 dc {vref/2}
vtopn topn 0 dc {vref/2}

xcdac topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 cdac

.control
let omega = 2*pi*250e3
let worst = 0
let pair_ff = 0
let pair_low = 0
let pair_high = 0
foreach side p n
  let total = 0
  let driven = 0
  repeat 10
    alter vb{$side}$&driven acmag=1
    ac lin 1 250k 250k
    let other = driven + 1
    while other < 10
      let coupling = abs(imag(i(vb{$side}$&other)))/omega
      let total = total + coupling
      if coupling*1e15 > pair_ff
        let pair_ff = coupling*1e15
        let pair_low = driven
        let pair_high = other
      end
      let other = other + 1
    end
    alter vb{$side}$&driven acmag=0
    let driven = driven + 1
  end
  let coupling_{$side}_ff = total*1e15
  print coupling_{$side}_ff
  if total*1e15 > worst
    let worst = total*1e15
  end
end
print pair_ff pair_low pair_high
let coupling_ff = worst
print coupling_ff
.endc
.end
