CDAC bit weights and top-plate parasitic at 250 kHz, bottom plates at AC ground

* Two copies, so each side is driven alone: xside_p drives topp and grounds
* topn and the N bottom plates, xside_n the other way round

* BOTTOM PLATES AT AC GROUND
.include $ROOT/benches/bottom_plates_ac.spice

* TOP PLATES
vtopp topp 0 dc {vref/2} ac 1
vtopn topn 0 dc {vref/2} ac 1

xside_p topp 0 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 0 0 0 0 0 0 0 0 0 0 0 cdac
xside_n 0 topn 0 0 0 0 0 0 0 0 0 0 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 cdac

* The dummy's bottom plate is vss, which also holds the ring, so its own
* capacitance cannot be read apart. It is taken as one unit, which makes the
* unit the sum of the bits over 1023.
.control
ac lin 1 250k 250k
let omega = 2*pi*250e3
let worst = 0
let broken = 0
foreach side p n
  let sum = 0
  let bit = 0
  repeat 10
    let c{$side}$&bit = abs(imag(i(vb{$side}$&bit)))/omega
    let sum = sum + c{$side}$&bit
    let bit = bit + 1
  end
  let unit = sum/1023
  if unit < 1e-15
    echo "error: the unit of side $side is under 1 fF"
    let broken = 1
    let unit = 1
  end
  let weight = 1
  let bit = 0
  let side_worst = 0
  repeat 10
    let error = abs(c{$side}$&bit/unit - weight)
    if error > 0.1*weight
      echo "error: bit $&bit of side $side is more than 10 % off its weight"
      let broken = 1
    end
    if error > side_worst
      let side_worst = error
    end
    let weight = 2*weight
    let bit = bit + 1
  end
  if side_worst > worst
    let worst = side_worst
  end
  let bit_weight_{$side} = side_worst
  let unit_{$side}_ff = unit*1e15
  let parasitic_{$side}_ff = (abs(imag(i(vtop{$side})))/omega - sum - unit)*1e15
  print bit_weight_{$side} unit_{$side}_ff parasitic_{$side}_ff
end
if broken = 0
  let bit_weight = worst
  print bit_weight
end
.endc
.end
