ngspice output formats read by iqsar.bench
* run.log and format.txt in this folder were made here by: ngspice -b format.sp > run.log 2>&1

vin in 0 sin(0.5 0.5 250k)
r1 in out 1k
c1 out 0 1n

.tran 100n 8u
.meas tran tcross when v(out)=0.5 rise=1
.meas tran vmax max v(out)
.meas tran tdelay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran tnever when v(out)=5 rise=1

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(in) - v(out)
let fexc = 2.5e5
print fexc
echo "ft_freq = 250000"
wrdata format.txt v(in) out vdiff
.endc
.end
