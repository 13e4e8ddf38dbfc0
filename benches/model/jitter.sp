Aperture jitter of the sampling edge, an estimate from .noise

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The kit buffer that faces the logic drives the sampler, as in sar_core, and
* the logic's edge reaches it in 100 ps. The switches hold DC inputs at
* mid-scale, and the CDAC loads them with its drivers in the sample state.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vin sample_in 0 dc 0 ac 1
xbuffer sample sample_in vdd 0 sg13g2_buf_1
xwire sample 0 cparasitic c=10f
vinp vinp 0 0.5
vinn vinn 0 0.5
xsampler vinp vinn topp topn sample vdd 0 sampler

* CDAC IN THE SAMPLE STATE
xcdac topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 cdac
xdriver 0 0 0 0 0 0 0 0 0 vdd bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vref vdd 0 cdac_driver
.csparam vhalf={vdd/2} vsupply={vdd}

.control
let jitter_input_slew = vsupply/100p
print jitter_input_slew

* NOISE AT THE TRIP POINT
* The input is set where the buffer's first inverter is at half the supply,
* in its high-gain region. Its noise, referred to the input and taken from
* one conversion period (40 kHz) up to the edge's own bandwidth (5 GHz), over
* the slew rate of that input is the jitter. The later stages see an edge
* already sharpened by this gain, so their share is left out. The noise at a
* fixed operating point overstates the slow part, since a real edge passes
* through it in about 100 ps.
dc vin 0 $&vsupply 5m
meas dc jitter_trip find v(sample_in) when v(xbuffer.net1)=$&vhalf
alter vin dc = jitter_trip
save all
noise v(xbuffer.net1) vin dec 20 40k 5g
setplot noise2
let jitter_noise_v = inoise_total
print jitter_noise_v
.endc
.end
