cdac driver msb settling on the cdac

.param t_fall=2u t_rise=7u

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 10

* BIT INPUTS
* The sample state (d9 high, the rest low) through the converter's buffers.
* d9 falls at t_fall and rises again at t_rise.
vd9src d9src 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 1n} 0 {t_rise} 0 {t_rise + 1n} {vdd})
rd9 d9src d9in 50
vlow low 0 0
xbd9 d9 d9in vdd 0 sg13g2_buf_1
xbd8 d8 low vdd 0 sg13g2_buf_1
xbd7 d7 low vdd 0 sg13g2_buf_1
xbd6 d6 low vdd 0 sg13g2_buf_1
xbd5 d5 low vdd 0 sg13g2_buf_1
xbd4 d4 low vdd 0 sg13g2_buf_1
xbd3 d3 low vdd 0 sg13g2_buf_1
xbd2 d2 low vdd 0 sg13g2_buf_1
xbd1 d1 low vdd 0 sg13g2_buf_1
xbd0 d0 low vdd 0 sg13g2_buf_1

* DRIVERS AND CDAC
* The top plates float as in a conversion, from 0.5 V.
xdriver d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vref vdd 0 cdac_driver
xcdac topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 0 cdac
.ic v(topp)=0.5 v(topn)=0.5

.control
save v(vdd) v(d9) v(topp) v(topn)
tran 10p 12u 0 1n

* Settling is the last time the difference leaves a 0.5 LSB band about its
* settled level. rshunt ties every node to ground, and with the schematic's
* units (a node each) a plate away from 0 V droops by some 0.3 mV/us, so the
* settled level is the line through the difference 3 us and 4.9 us after the
* edge, not one sample. A measure that finds nothing leaves its name
* undefined, and the lines that use it stop the run.
let vd = v(topp) - v(topn)
let band = 0.98m
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2

meas tran edge_fall when v(d9)=$&half fall=1
let fit_start = edge_fall + 3e-6
let fit_stop = edge_fall + 4.9e-6
meas tran early_fall find vd at=$&fit_start
meas tran late_fall find vd at=$&fit_stop
let error_fall = abs(vd - late_fall - (late_fall - early_fall) * (time - fit_stop) / 1.9e-6)
meas tran settled_fall when error_fall=$&band fall=last from=$&edge_fall to=$&fit_stop

meas tran edge_rise when v(d9)=$&half rise=1
let fit_start = edge_rise + 3e-6
let fit_stop = edge_rise + 4.9e-6
meas tran early_rise find vd at=$&fit_start
meas tran late_rise find vd at=$&fit_stop
let error_rise = abs(vd - late_rise - (late_rise - early_rise) * (time - fit_stop) / 1.9e-6)
meas tran settled_rise when error_rise=$&band fall=last from=$&edge_rise to=$&fit_stop

let msb_settling_fall = (settled_fall - edge_fall) * 1e9
let msb_settling_rise = (settled_rise - edge_rise) * 1e9
let msb_settling = max(msb_settling_fall, msb_settling_rise)
print msb_settling_fall msb_settling_rise
print msb_settling
.endc

.end
