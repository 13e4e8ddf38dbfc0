Design notes
============

Each note records a failure met while the converter was built, with its cause
and the fix that stands in the sources.

Benches
-------

Measures lost after ``linearize``
   The adc bench writes its code record through ``linearize`` to keep the file
   small. ngspice ran every ``.meas`` card again on the linearized plot, where
   the converter's nodes do not exist, and reported them failed. We moved the
   measures into the control block, ahead of ``linearize``, and pass the
   bench parameters with ``.csparam``.

A measure that uses another measure
   ``at=adc_t_first`` in a ``.meas`` card is substituted when the netlist is
   parsed, before any measure exists, so ngspice stopped on an undefined
   parameter. Times that depend on a measure are now computed with ``let`` in
   the control block and passed as ``$&name``.

Run time doubled by the XSPICE devices
   With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for
   the whole circuit. The 60 us start of the adc bench took 53 s with it and
   26 s with ``set xtrtol=7``, with the same sampling edge to 0.1 ns and the
   same boot voltage to 1 mV. The decks that use d_cosim restore 7. The
   maximum step was raised from 25 ns to 100 ns at the same time, which is
   still 40 points a carrier period during track.

Solver stalls on the held plates
   In hold the top plates see only capacitors and off transistors, which
   leaves the matrix nearly singular. The operating point failed and some
   runs stopped with "timestep too small" at clock edges. ``rshunt=1e12`` is
   set for every bench in ``signoff/millivolt_iq_sar.toml``. It drains about
   0.5 pA from a plate at 0.5 V, about 3 uV over a conversion.

Transient stalls in comparator decisions
   The adc bench stopped with "timestep too small" a few nanoseconds into a
   comparator evaluation, once in five or six runs, on a fixed step for each
   corner and mismatch sample (355 us at tt, 339 us at slow, 87.9 us in
   mismatch sample 2). The step fell to 3e-20 s, and ngspice named a deep
   n-well diode of the sampler's isolated p-wells, or no device at all. The
   diode's convergence test only reports the first diode that has not
   converged, so it need not be the cause.

   - maxord=2, tighter abstol or vntol, chgtol, itl4=100 and dropping rshunt
     did not help.
   - ``gmin=1e-10`` cleared the stops at tt and slow but not the one in
     sample 2, and 1e-9 left two of ten runs stopped. gmin stays at 1e-10. It
     conditions the kit's diodes and does not reach the PSP transistors,
     which run as OSDI models (an off NMOS drew the same current with gmin at
     1e-12 and 1e-10), so it loads no floating plate.
   - A 30 to 70 % band on the bridges into the logic seemed to help, but only
     because it also sat on the clock, where Icarus counted 0 to x and x to 1
     as two edges and the timing shifted. With the band on the comparator
     inputs alone, sample 2 stopped on the same step. It was taken out.
   - A 10 ns maximum step still stopped sample 2 (at 160 us).
   - Trapezoidal integration, trtol 3 and trtol 1 each ran both stopped
     samples through to 200 us. Over seven more runs, trap stopped one and
     broke two with "time reversal" errors from the Icarus interface, and
     moved the phase at tt to 0.48 deg. trtol 3 stopped one of six mismatch
     runs (sample 1 at 310 us, no device named).

   - The stops all fall in regeneration, when the comparator outputs cross
     into the co-simulation, whose Icarus side cannot go back in time. A
     100 ns delay on the comparator's bridge into the logic (the logic reads
     the decision 781 ns later) left both stops on the same steps, so the
     stop lies in the analog solution itself. The delay was not kept.

   The cause is still open. The benches keep gear with trtol 7 and a 25 ns
   step, under which tt, slow, fast and mismatch samples 1 and 3 run, and
   sample 2 stays open in ``signoff/pending``.

Power bench supply ramp
   The power bench stopped in the isolated well diode as vdd passed 0.2 to
   0.3 V, for any ramp of 100 ns or more, with or without gmin. Its window
   starts at conversion 1, so it ramps in 20 ns. The adc bench keeps its 1 us
   ramp, which runs through.

Power bench does not finish
   The power bench runs the Yosys-mapped logic on transistors, about 1,550
   devices on top of the converter. Without guards it stopped with "timestep
   too small" at a clock edge: at 56.7 us with 100 ns steps, at 19.2 us with
   25 ns, and at 45 us from a DC start, on the clock, vref or tissue nodes.
   gmin 1e-10, itl4 100, trap, reltol 1e-3, abstol 1e-10 and chgtol 1e-13 did
   not help. A clock edge into the whole logic fails Newton in one large step,
   and the PSP models read no gmin, so every retry starts from the failed
   solution.

   The bench now has breakpoint-only sources, each loaded by nothing but its
   own 1 Meg resistor. They put time points 0.2 ns apart through every clk
   and rst_n edge and 1 ns apart through the supply ramp. With them, and with
   the comparator guards of the adc bench, the whole run went through at tt
   (a hand run of the deck that ``signoff sim`` writes).

Power window
   The window was conversions 1 and 2, and the CDAC's switching energy
   depends on which phase of the carrier is converted. It is now the group of
   conversions 1 to 4 (rising sample edges 2 to 6 after release), which holds
   p, -q, -p and q once each. The boot capacitors reach 1.2 V 30 ns into the
   run, so reset is held for four clock cycles only (clock from 0.5 us,
   release at 7.2 us), and the run ends 0.5 us after conversion 4. Conversion
   1 starts at 36.4 us and the run ends at 136.9 us.

Power bench run time
   A time point of the power bench costs about 90 ms, and 86 % of it goes
   into the device models (3.5 Newton iterations a point). Over a 3.5 us
   piece KLU cut factoring and solving from 5.7 to 2.5 s of 51 s and left
   the 44 s of model loading as they were. The whole run holds 30,746
   accepted time points. Each conversion takes about 6,000 of them: 4,000 in the ten clock half-cycles with a guarded comparator
   evaluation and 1,900 in the 22 others, most of them in the first
   nanoseconds after a clk edge. The run needs 46.2 CPU minutes, more than the
   40 minutes that signoff gives the bench.

   - ``signoff sim signoff/millivolt_iq_sar.toml power --corner tt`` with the
     guards above was stopped by hand after 16 CPU minutes, once a 37 us
     piece had shown the cost of a conversion. A hand run of the same deck
     finished in 46.2 CPU minutes.
   - One breakpoint in the middle of each clk edge in place of four, with the
     clock's own two at its corners, gave 8 % fewer points over the 37 us
     piece and took as long (669 against 633 CPU-s). The signoff run with it
     timed out at 40 minutes.

Undecided evaluations counted past 100 us
   The first full run of the power bench counted 8 of 50 evaluations as
   undecided, every second one from 102.8 us on. The saved waveforms showed
   each of them decided within 10 ns, with lp and ln 1.2 V apart until the
   falling comparator clock. The count read the latch at ``at=$&t_decided``,
   and ``$&`` passes six digits, so 102.8445 us became 102.845 us, 0.5 ns
   later, when the comparator had already reset lp and ln (within 0.2 ns of
   the edge). The power bench now reads the latch with ``find latch when``
   on the same edge. On the waveforms of that run it counts 0 of 50. The adc
   and droop benches still pass the time through ``$&``.

Excitation before the supplies
   The tissue current ran from t = 0, so vinp sat at 1.0 V while vdd was
   still at 0.28 V, which no front end does. The excitation now starts after
   the ramp, at a zero crossing of the current, so it has no step and keeps
   its phase reference. This was first taken for the cause of the power
   bench's stop in the ramp, which it was not (see above).

Sampler
-------

Ron too high
   A 4 um switch with a 150 fF boot capacitor lost 0.2 V of gate drive to
   charge sharing and gave 348 ohm at slow with vin = 1.0 V. The switch is
   now 5 um and the boot capacitor 290 fF, which gives 217 ohm.

Gate to body beyond 1.65 V
   With the switch and the gate cascode in the substrate, the bootstrapped
   gate put up to 2.3 V across gate to body and cascode drain to body. Both
   now sit in isolated p-wells. The switch well follows the boot bottom (vin
   in track, vss in hold), which also makes the charge injection independent
   of the signal.

Well pulled below vss at the hold edge
   A 2 um boot-to-gate PMOS kept feeding the gate from the boot top while the
   pull-down worked, which drained the boot capacitor and dragged the floating
   well to -0.5 V, with 1.58 V across its junction. That PMOS is now 0.5 um and
   the pull-down 3 um. The well still dips to about -0.13 V.

Switch never closed
   With the turn-off PMOS at 1 um, the track-start NMOS could not pull the
   boot PMOS's gate down. It is now 1 um against 0.5 um.

Boot PMOS gate at 1.79 V near vdd
   At ff, 1.08 V, 70 C with vin = 1.1 V the track-start NMOS is off in track,
   and leakage lifted the boot PMOS's gate while it barely conducted. An NMOS
   from that gate to the well, gated by the switch gate, now holds it.

Hold leakage at fast
   The off switch leaks about 0.7 nA/um at ff, 70 C when one input is near
   0 V (Vgs = 0), so a full-scale input droops about 7 LSB over a conversion.
   A longer L makes it worse in this kit (0.56, 1.7 and 3.3 nA/um at 0.13,
   0.2 and 0.3 um), so the remedy named in the plan does not apply. At -3 dBFS
   the inputs stay above 0.15 V and the droop is about 0.15 LSB. The droop
   stretch row stays open.

Comparator
----------

Too noisy in the first cut
   A strong tail and no capacitance on the pair's drains gave an integration
   time of 0.15 ns and 0.84 mV rms at tt. A 0.5/0.5 um tail and 31 fF of MIM
   on each drain bring it to 0.245 mV at worst (fast, cm 0.3), an estimate
   from .noise and the integration time.

Slow decisions at slow
   At 1.08 V and cm 0.7 V the PMOS pair is subthreshold, and a 2 um pair took
   about 400 ns at 1 mV. An 8 um pair (ng = 4) takes 169 ns with 7 fF of input.

SR latch polarity
   The draft latched outp from the wrong side. It now sets outp from ln, so
   outp is high when v(inp) > v(inn).

Gate tunnelling of the input pair
   In evaluation the losing device's channel sits at vdd under a gate at 0 V,
   which tunnels about 0.73 nA at fast, 70 C, and moves a floating plate by
   about 0.16 mV for each full-scale decision (0.03 mV at tt). It acts only
   while the plates are far apart. It is not fixed. A self-timed shut-off of
   the pair after the decision would remove it.

Logic mapping
-------------

Cell pins out of order in the mapped netlist
   ``write_spice`` lists a cell's pins in the order of the cell module that
   Yosys knows, and the Liberty's order is not the kit's SPICE order (the
   mux2 has A1 S X A0 against X A0 A1 S). The kit's Verilog models cannot be
   read by Yosys. ``scripts/map_logic.tcl`` now writes blackbox stubs from the
   kit's SPICE headers and reads them over the Liberty cells before
   ``write_spice``.

``check -assert`` failed after mapping
   The cell library was read after the check, so Yosys saw the mapped cells as
   unknown modules and every output as undriven. The Liberty is now read
   first.
