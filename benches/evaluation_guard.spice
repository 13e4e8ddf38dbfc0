* Breakpoints through one comparator evaluation in every conversion
* The source drives nothing but its resistor. Each vertex is a breakpoint,
* after which ngspice restarts at a tenth of the gap and at first order, so
* the step stays under about 100 ps while the latch regenerates and gear
* cannot damp it (time constants down to about 60 ps at fast). Vertices
* are timed from the rising clk edge at the bench source; the comparator
* sees it about 1 ns later and decides 2 to 20 ns after that.
.subckt evaluation_guard delay=0 period=25u
vguard guard 0 pwl(0 0
+ 1.5n 1 1.75n 0 2n 1 2.25n 0 2.5n 1 2.75n 0 3n 1 3.25n 0 3.5n 1 3.75n 0
+ 4n 1 4.25n 0 4.5n 1 4.75n 0 5n 1 5.25n 0 5.5n 1 5.75n 0 6n 1 6.25n 0
+ 6.5n 1 6.75n 0 7n 1 7.25n 0 7.5n 1 7.75n 0 8n 1 8.25n 0 8.5n 1 8.75n 0
+ 9n 1 9.25n 0 9.5n 1 9.75n 0 10n 1 10.25n 0 10.5n 1 10.75n 0 11n 1 11.25n 0
+ 11.5n 1 11.75n 0 12n 1 13n 0 14n 1 15n 0 16n 1 17n 0 18n 1 19n 0
+ 20n 1 21n 0 22n 1 23n 0 24n 1 25n 0 26n 1 27n 0 28n 1 29n 0 30n 1 31n 0
+ {period} 0) r=0 td={delay}
rguard guard 0 1meg
.ends evaluation_guard

* The same through the first 9.5 ns alone, at half the density, for a bench
* that runs at tt only, where the latch's time constant is at least 70 ps and
* it decides within about 7 ns of the clock edge. Each breakpoint costs a few
* time points of the whole circuit, which are dear with the logic on
* transistors.
.subckt evaluation_guard_typical delay=0 period=25u
vguard guard 0 pwl(0 0
+ 2.5n 1 3n 0 3.5n 1 4n 0 4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0
+ 7.5n 1 8n 0 8.5n 1 9n 0 9.5n 1
+ {period} 0) r=0 td={delay}
rguard guard 0 1meg
.ends evaluation_guard_typical
