.subckt comparator inp inn clk outp outn vdd vss

* CLOCK
xmclkn clkb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ about 10 fF of tail and reset gates in under 0.2 ns
xmclkp clkb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* INPUT PAIR AND TAIL
xmtail tail clkb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1   $ caps the current at fast, so the integration stays long
xminp xp inp tail vdd sg13_lv_pmos w=5u l=0.13u ng=4   $ about 4.1 fF of gate on each plate in reset, 359 ns at 1 mV and cm 0.7 V at slow
xminn xn inn tail vdd sg13_lv_pmos w=5u l=0.13u ng=4

* INTEGRATION CAPACITORS
* The 31 fF on each drain sets the integration time and so the input noise.
xcxp xp vss cap_cmim w=4.5u l=4.5u
xcxn xn vss cap_cmim w=4.5u l=4.5u

* LATCH
xmlpp lp ln xp vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ small, so lp and ln stay light
xmlpn ln lp xn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmlnp lp ln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ regenerates in a few ns at slow
xmlnn ln lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* RESET
* The tail is discharged as well, so the pair is at the same bias in every reset and returns the charge that it took from the plates.
xmrtail tail clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ minimum widths, light gates on clkb
xmrxp xp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ 31 fF to ground in a few ns
xmrxn xn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmrlp lp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmrln ln clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* SR LATCH
* ln rises when inp is above inn. The inverters switch well above the NMOS latch threshold and keep the SR latch off lp and ln.
xmsnp sp ln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ near minimum, one gate of load each
xmspp sp ln vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xmsnn sn lp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmspn sn lp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

xmqpp1 outp sp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1   $ NAND pair, drives one buf_1 and the route to the logic
xmqpp2 outp outn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xmqpn1 outp sp qp vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmqpn2 qp outn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmqnp1 outn sn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xmqnp2 outn outp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xmqnn1 outn sn qn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmqnn2 qn outp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

.ends
