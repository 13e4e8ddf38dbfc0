THD of a full-scale 31/128 MHz tone held at 1 MS/s

* SUPPLIES
* Ramped from zero with the sampler in hold, as after power-up.
vdd vdd 0 pwl(0 0 100n {vdd})
vrefsrc vrefsrc 0 pwl(0 0 100n {vref})
rref vrefsrc vref 10

* SAMPLE CLOCK
* Hold for the first microsecond, then track for 500 ns of every 1 us period.
vclk clksrc 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clksrc clkin 50
xbuf sample clkin vdd 0 sg13g2_buf_1
xwsample sample 0 cparasitic c=10f

* INPUT
* 128 samples hold exactly 31 cycles of the tone.
vsrcp srcp 0 sin(0.5 0.5 242.1875k)
vsrcn srcn 0 sin(0.5 -0.5 242.1875k)
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* SAMPLER AND LOAD
xs vinp vinn topp topn sample vdd 0 sampler
xc topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 cdac
xd 0 0 0 0 0 0 0 0 0 vdd bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vref vdd 0 cdac_driver

.csparam thd_vhalf={vdd/2} thd_lsb={vref/512}

.control
save v(topp) v(topn) v(vinp) v(vinn) v(sample)
tran 5n 129.2u 0 10n

* The first hold starts at 1.5 us. Each sample is read 50 ns before the next track.
let thd_t_first = 1.95e-6
let thd_period = 1e-6
let thd_samples = 128
print thd_t_first thd_period thd_samples
print thd_vhalf thd_lsb

* The input at the switches is kept with the held plates, so that each held
* sample can be checked against the input at its own sampling edge.
set wr_singlescale
set wr_vecnames
let vdiff = v(topp) - v(topn)
let vin = v(vinp) - v(vinn)
let sample = v(sample)
wrdata thd.txt vdiff vin sample
.endc

.end
