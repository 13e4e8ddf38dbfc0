* Binary cap_cmim arrays, top plates sampled
.subckt cdac topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vss

* P ARRAY
xp9 topp bp9 cdac_unit_group units=512
xp8 topp bp8 cdac_unit_group units=256
xp7 topp bp7 cdac_unit_group units=128
xp6 topp bp6 cdac_unit_group units=64
xp5 topp bp5 cdac_unit_group units=32
xp4 topp bp4 cdac_unit_group units=16
xp3 topp bp3 cdac_unit_group units=8
xp2 topp bp2 cdac_unit_group units=4
xp1 topp bp1 cdac_unit_group units=2
xp0 topp bp0 cdac_unit_group units=1
xpd topp vss cdac_unit_group units=1               $ dummy Cu closes the array at 1024 Cu

* N ARRAY
xn9 topn bn9 cdac_unit_group units=512
xn8 topn bn8 cdac_unit_group units=256
xn7 topn bn7 cdac_unit_group units=128
xn6 topn bn6 cdac_unit_group units=64
xn5 topn bn5 cdac_unit_group units=32
xn4 topn bn4 cdac_unit_group units=16
xn3 topn bn3 cdac_unit_group units=8
xn2 topn bn2 cdac_unit_group units=4
xn1 topn bn1 cdac_unit_group units=2
xn0 topn bn0 cdac_unit_group units=1
xnd topn vss cdac_unit_group units=1

* TOP PLATE WIRING
xwp topp vss cparasitic c=5f                        $ top-plate bus across the array, estimate
xwn topn vss cparasitic c=5f
.ends cdac

* A group of units simulated as one cap_cmim strip. The strip has the area
* and the perimeter of units 1.5 um squares exactly, so its capacitance,
* fringe and area mismatch equal those of the unit array. It is the
* electrical equivalent of the drawn units, not a drawable device: the strips
* of 2 to 512 units are 0.75 to 0.88 um wide, under the MIM minimum width of
* 1.14 um, and the layout places 2^i unit capacitors instead. One instance per
* bit keeps the bits' mismatch draws independent, which m copies would not.
.subckt cdac_unit_group top bottom units=1
xc top bottom cap_cmim
+ l={(3*units + sqrt(9*units*units - 9*units))/2 * 1u}
+ w={(3*units - sqrt(9*units*units - 9*units))/2 * 1u}
.ends cdac_unit_group
