* Binary cap_cmim arrays of unit capacitors, top plates sampled
.subckt cdac topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vss

* P ARRAY
xp9 topp bp9 cdac_units512
xp8 topp bp8 cdac_units256
xp7 topp bp7 cdac_units128
xp6 topp bp6 cdac_units64
xp5 topp bp5 cdac_units32
xp4 topp bp4 cdac_units16
xp3 topp bp3 cdac_units8
xp2 topp bp2 cdac_units4
xp1 topp bp1 cdac_units2
xp0 topp bp0 cdac_unit
xpd topp vss cdac_unit                              $ dummy Cu closes the array at 1024 Cu

* N ARRAY
xn9 topn bn9 cdac_units512
xn8 topn bn8 cdac_units256
xn7 topn bn7 cdac_units128
xn6 topn bn6 cdac_units64
xn5 topn bn5 cdac_units32
xn4 topn bn4 cdac_units16
xn3 topn bn3 cdac_units8
xn2 topn bn2 cdac_units4
xn1 topn bn1 cdac_units2
xn0 topn bn0 cdac_unit
xnd topn vss cdac_unit
.ends cdac

* Cu, 3.6 fF. Every unit is its own instance, because copies made with m
* share one mismatch draw.
.subckt cdac_unit top bottom
xc top bottom cap_cmim w=1.5u l=1.5u                $ 1.5 um square, 0.67 % area mismatch
.ends cdac_unit

* BINARY GROUPS
.subckt cdac_units2 top bottom
xa top bottom cdac_unit
xb top bottom cdac_unit
.ends cdac_units2

.subckt cdac_units4 top bottom
xa top bottom cdac_units2
xb top bottom cdac_units2
.ends cdac_units4

.subckt cdac_units8 top bottom
xa top bottom cdac_units4
xb top bottom cdac_units4
.ends cdac_units8

.subckt cdac_units16 top bottom
xa top bottom cdac_units8
xb top bottom cdac_units8
.ends cdac_units16

.subckt cdac_units32 top bottom
xa top bottom cdac_units16
xb top bottom cdac_units16
.ends cdac_units32

.subckt cdac_units64 top bottom
xa top bottom cdac_units32
xb top bottom cdac_units32
.ends cdac_units64

.subckt cdac_units128 top bottom
xa top bottom cdac_units64
xb top bottom cdac_units64
.ends cdac_units128

.subckt cdac_units256 top bottom
xa top bottom cdac_units128
xb top bottom cdac_units128
.ends cdac_units256

.subckt cdac_units512 top bottom
xa top bottom cdac_units256
xb top bottom cdac_units256
.ends cdac_units512
