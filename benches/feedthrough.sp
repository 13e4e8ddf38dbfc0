hold-mode feedthrough of a full-scale 250 kHz input

* SUPPLIES
* Ramped from zero with the sampler in hold, as after power-up.
vdd vdd 0 pwl(0 0 100n {vdd})
vrefsrc vrefsrc 0 pwl(0 0 100n {vref})
rref vrefsrc vref 10

* SAMPLE CLOCK
* One track pulse from 2 us to 4 us, then hold to the end.
vclk clksrc 0 pulse(0 {vdd} 2u 1n 1n 2u 100u)
rclk clksrc clkin 50
xbuf sample clkin vdd 0 sg13g2_buf_1
xwsample sample 0 cparasitic c=10f

* INPUT
vsrcp srcp 0 sin(0.5 0.5 250k)
vsrcn srcn 0 sin(0.5 -0.5 250k)
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* SAMPLER AND LOAD
xs vinp vinn topp topn sample vdd 0 sampler
xc topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 cdac
xd 0 0 0 0 0 0 0 0 0 vdd bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vref vdd 0 cdac_driver
xcmp topp topn 0 outp outn vdd 0 comparator

.control
save v(vinp) v(vinn) v(topp) v(topn)
tran 2n 25u 0 20n

* The hold edge is at 4 us. The fit starts 1 us later and spans 5 carrier cycles.
let ft_t_start = 5e-6
let ft_t_stop = 25e-6
let ft_freq = 250000
print ft_t_start ft_t_stop ft_freq

set wr_singlescale
set wr_vecnames
let vin = v(vinp) - v(vinn)
let vhold = v(topp) - v(topn)
wrdata feedthrough.txt vin vhold
.endc

.end
