* Bottom-plate drivers on vref, bp = (not D) vref, bn = D vref
.subckt cdac_driver d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vref vdd vss

* BIT DRIVERS
* The tracking current of each bit flows through its driver, and the drop is
* stored with the charge, as a delay of sum(R C^2)/CT. The upper bits are
* scaled with their capacitance to hold every branch near 1 ns (ss, 0 C), which
* gives 0.60, 0.75 and 0.98 ns of delay at fast, tt and slow (0.05 to 0.09 deg
* at 250 kHz, lag_drivers_ns of the model bench on the extracted drivers).
x9 d9 bp9 bn9 vref vdd vss cdac_bit_driver wp=6u wn=2u ngp=4 ngn=2
x8 d8 bp8 bn8 vref vdd vss cdac_bit_driver wp=3u wn=1u ngp=2 ngn=1
x7 d7 bp7 bn7 vref vdd vss cdac_bit_driver wp=1.5u wn=0.5u ngp=1 ngn=1
x6 d6 bp6 bn6 vref vdd vss cdac_bit_driver wp=0.75u wn=0.3u ngp=1 ngn=1
x5 d5 bp5 bn5 vref vdd vss cdac_bit_driver wp=0.5u wn=0.3u ngp=1 ngn=1
x4 d4 bp4 bn4 vref vdd vss cdac_bit_driver wp=0.5u wn=0.3u ngp=1 ngn=1
x3 d3 bp3 bn3 vref vdd vss cdac_bit_driver wp=0.5u wn=0.3u ngp=1 ngn=1
x2 d2 bp2 bn2 vref vdd vss cdac_bit_driver wp=0.5u wn=0.3u ngp=1 ngn=1
x1 d1 bp1 bn1 vref vdd vss cdac_bit_driver wp=0.5u wn=0.3u ngp=1 ngn=1
x0 d0 bp0 bn0 vref vdd vss cdac_bit_driver wp=0.5u wn=0.3u ngp=1 ngn=1
.ends cdac_driver

* One bit: a vdd inverter for the complement, then two vref inverters.
* Gates swing to vdd, above vref, which keeps the vref PMOS firmly off.
.subckt cdac_bit_driver d bp bn vref vdd vss wp=0.5u wn=0.3u ngp=1 ngn=1
xdnp dn d vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ complement, drives two small gates
xdnn dn d vss vss sg13_lv_nmos w=0.3u l=0.13u
xbpp bp d vref vref sg13_lv_pmos w={wp} l=0.13u ng={ngp}     $ about 2.9 kohm um at ss, 1.0 V
xbpn bp d vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}       $ about 0.9 kohm um at ss, 1.08 V
xbnp bn dn vref vref sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xbnn bn dn vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends cdac_bit_driver
