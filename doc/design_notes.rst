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
   mismatch sample 2). ngspice named a deep n-well diode of the sampler's
   isolated p-wells, or no device at all, but that is only the last device
   that limited the step. gmin, tolerances, a 10 ns maximum step, trtol,
   trapezoidal integration and a delay on the comparator's bridge into the
   logic each moved the stop without removing it.

   The cause is the integrator. Mismatch sample 2 at tt, run to 100 us with
   a count of undecided evaluations, finished but left two evaluations
   balanced at the falling clock edge (40.28 us and 88.72 us), with lp and
   ln at 0.543 V and 0.551 V and xp and xn at 1.077 V for the whole high
   phase. The steps there grew to 75 ns. Gear damps a growing mode once the
   step is more than a few of its time constants (backward Euler beyond 2,
   second order beyond 4), and the latch's time constant is 60 to 300 ps at
   tt and fast and up to 1 ns at slow, measured on the comparator alone with
   2 ps steps. With breakpoints every 20 ps through that one evaluation the
   latch decided 6 ns after the clock edge. When such a balance breaks late,
   Newton can land on a NaN solution, which is the stop.

   Every bench that holds the comparator and the logic now instantiates
   ``benches/evaluation_guard.spice`` once for each evaluation cycle. Its
   breakpoints fall every 250 ps from 1.5 to 12 ns after the clock edge and
   every 1 ns to 31 ns, so the step stays under about 100 ps through the
   regeneration. The benches print ``undecided``, the evaluations whose lp
   and ln are less than vdd/2 apart where comp_clk has fallen to 0.9 vdd,
   and a row holds it at 0. With the guard, ``signoff sim
   signoff/millivolt_iq_sar.toml adc --corner tt,slow,fast --samples 0``
   gave no undecided evaluation at any corner, and mismatch sample 2 runs
   to the end. The guard costs about 2 CPU minutes a run.

   Two attempts failed first. A 250 ps guard that repeated every clock
   cycle gave no change at all, because its PWL repeats with the period of
   its last vertex, which was 1 ns short of the clock period, so after 24
   cycles it no longer covered the evaluation. The first count read the
   latch at the measured clock edge through ``$&``, which prints six
   digits, so beyond 100 us it read 20 ps late, after the reset had begun,
   and counted 65 decided evaluations as undecided. The count now reads the
   latch in the same measure that finds the edge.

   The undecided evaluations had also moved the figures. They drew static
   current for a whole high phase, so the analog power over conversions 1
   and 2 fell from 0.67 uW to 0.38 uW at tt once they were gone, and the
   magnitude errors at slow and fast moved from 0.03 % and 0.33 % to the
   0.26 % of tt, with the same codes at all three corners.

   The sampler's negative hold bias moved the stops before the guard was in
   place: without it the slow run stopped at 50.4 us, 5.6 ns into the first
   decision of conversion 1, and mismatch sample 2 at 236.4 us. A hand copy
   of the slow deck with a breakpoint every 10 ps through that evaluation
   ran past it.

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
   - With the drawn sampler and comparator extracted, and the evaluation
     guard cut to 2.5 to 9 ns at 0.25 ns (``evaluation_guard_typical``, 26
     breakpoints in place of 61), ``signoff sim
     signoff/millivolt_iq_sar.toml power --corner tt`` still timed out at 40
     minutes (39.6 CPU minutes, with other runs on the machine).
   - The bench runs at tt alone, where the latch's time constant is at least
     70 ps, so its guard now places a breakpoint every 0.5 ns from 2.5 to
     9.5 ns (15 breakpoints). The step then stays under about 200 ps, which
     second-order gear follows as long as it is under four time constants.
     The run is given an hour, and a row holds its undecided evaluations at
     0. In a clean-clone ``bash .ci/run`` it finished in about 35 CPU
     minutes, with 1.16 uW in all and no undecided evaluation.

Power bench over its budget with every block drawn
   In the clean-clone CI run of commit 7adf127 the power bench took 42.2
   minutes of wall clock against its budget of 35 (35.8 in the CI run of the
   previous release), with the CDAC's and the drivers' extractions in place of
   their schematics. It also started 12 minutes into the run, once one of
   the six adc runs that signoff starts first had finished, so it set the
   run's 58 minutes. It is not repaired in this release, and where its time
   goes with the drawn blocks was not measured.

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

One terminal-pair check in two decks
   The adc and droop benches both print the largest voltage across two
   terminals of a sampler device. ``source`` of a control script replaces
   the current circuit, so it could not share the check. The check is now
   ``benches/sampler_vmax.spice``, with its own ``.save`` lines and a second
   ``.control`` block that each deck includes after its own, and ngspice
   runs the blocks in order.

Model droop from a parked DAC
   The sampler deck of the model held its five levels with the DAC in the
   sample state, so the off switch saw almost no voltage. Each of those
   conversions now drives its own successive-approximation word on dac0 to
   dac9 as a PWL through the kit buffers and the drivers. At fast the held
   value now grows by about 25 V/s at +-1 V (0.21 LSB over a conversion)
   where it decayed by 21 V/s before, as the droop bench also shows on
   transistors.

Held-sample bound taken at one corner
   The THD post first refused a record whose held samples lay more than
   3 LSB from their inputs, a bound taken from the lag and pedestal at slow
   (2.1 LSB). The first ``make crossings`` run, at commit fd00284, refused
   the record at ss, 1.08 V, 0 C with the passives at their best case,
   where sample 42 lay 3.3 LSB off, so its thd row went unmeasured. The
   bound is now 4 LSB, which every crossing meets, and a switch that never
   opens still reads up to 340 LSB.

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
   well to -0.5 V, with 1.58 V across its junction. That PMOS was cut to
   0.5 um with a 3 um pull-down, and the well still dipped to about -0.13 V.
   Both are smaller now (0.2 and 1 um, see the hold leakage note).

Switch never closed
   With the turn-off PMOS at 1 um, the track-start NMOS could not pull the
   boot PMOS's gate down. It is now 1 um against 0.5 um.

Boot PMOS gate at 1.79 V near vdd
   At ff, 1.08 V, 70 C with vin = 1.1 V the track-start NMOS is off in track,
   and leakage lifted the boot PMOS's gate while it barely conducted. An NMOS
   from that gate to the well, gated by the switch gate, now holds it.

Inputs kicked at the hold edge
   At each hold edge both inputs fell about 0.55 V for about 3 ns while the
   switches were closing (adc bench at tt: vinn from 0.153 to -0.414 V, vinp
   from 0.847 to 0.253 V). The n-side gate was then at 0.05 V, so an input
   near 0 V would have reopened the off switch after the sampling instant.
   The tissue model holds the input common mode only through 200 kohm, and
   the inputs carried no capacitance but the sampler's own devices, so the
   turn-off charge of xsw and xin (channel and overlap, about 10 fC a side)
   moved them freely. Delaying the well pull-down until the gate was low left
   the kick unchanged, so the boot bottom on vin through xin was not the path.
   A 480 fF cap_cmim from each input to vss now takes that charge. The adc
   bench prints ``vin_min_mv``, the lowest input within 20 ns after any
   sampling edge (``signoff sim signoff/millivolt_iq_sar.toml adc --corner tt
   --samples 0``). It was -414.3 mV at tt with the earlier sampler and is
   127.7 mV at tt and 124.1 mV at fast now, with no input below about
   0.15 V before the edges. The droop bench's first conversion holds 0.99928 V
   on the plates 100 ns after the edge for a 1.000 V input with vinn at 0 V,
   at fast.

Hold leakage at fast
   The off switch leaks about 0.7 nA/um at ff, 70 C when one input is near
   0 V (Vgs = 0), so a full-scale input drooped 7.1 LSB over a conversion
   (``signoff sim signoff/millivolt_iq_sar.toml droop --corner fast``). A
   longer L makes it worse in this kit (0.56, 1.7 and 3.3 nA/um at 0.13, 0.2
   and 0.3 um). A T-switch with its middle at vref/2 does not help a plate
   that sits near 0 V, which it does for about 2.3 us before the first DAC
   move and again after the return to the sample state. Its plate-side
   switch then has Vgs = 0 and 0.5 V across it, and it must be about twice as
   wide for Ron, which we estimated at about 2 LSB. We chose a negative gate
   in hold instead. Both gates are pulled to a node neg, which is held at vss
   while the gates discharge and then kicked to about -0.2 V through a
   cap_cmim. The droop figures come from the droop bench at fast with the
   command above, and the levels of neg from hand runs of the sampler with
   its CDAC load, holding for 21 us at fast.

   - Attempt 1, with the 3 um pull-down and 0.5 um xon kept and about 240 fF
     on neg, drooped 39.0 LSB. About 19 nA leaked into neg at fast (operating
     point with neg held at -0.2 V): 7.7 nA through each pull-down, mostly
     gate tunnelling of xcas and xpd, whose gates sit at vdd over a channel
     at neg, and leakage of the off xon, and 2.1 nA through the release
     inverter. neg rose from -0.21 V to -0.10 V within 1.9 us and stood at
     +0.10 V 17.7 us after the edge, so the off gates sat above vss.
   - Attempt 2 has xcas and xpd at 1 um, xon at 0.2 um, a minimum release
     inverter and 1.06 pF on neg. neg starts at -0.23 V and is at -0.10 V
     17.7 us after the edge, and the droop is 0.076 LSB. At ff, 1.08 V, 70 C
     it is 0.22 LSB (``--corner fast --at vdd=1.08``), and at tt 0.037 LSB.
     This is the design.

Negative hold bias and device voltages
   With neg at -0.23 V at fast, the gate of xchg and xoff and the channel of
   xcas and xpd see vdd + 0.23 V, 1.55 V at 1.32 V. The adc bench gives
   ``sampler_vmax`` 1.55 V at fast against 1.65 V. The pump must not be
   made stronger without checking it.

Comparator
----------

Too noisy in the first cut
   A strong tail and no capacitance on the pair's drains gave an integration
   time of 0.15 ns and 0.84 mV rms at tt. A 0.5/0.5 um tail and 31 fF of MIM
   on each drain bring it to 0.245 mV at worst (fast, cm 0.3), an estimate
   from .noise and the integration time.

Slow decisions at slow
   At 1.08 V and cm 0.7 V the PMOS pair is subthreshold, and a 2 um pair took
   about 400 ns at 1 mV. An 8 um pair (ng = 4) took 169 ns with 7 fF of
   input. The pair is now 5 um (ng = 4) for the drawn core's top-plate
   budget (see Assembled core), which takes 359 ns at 1 mV and cm
   0.7 V at slow on the extracted comparator, inside the 776 ns that the
   comparator bench allows, with about 4.1 fF of gate on each plate in
   reset.

SR latch polarity
   The draft latched outp from the wrong side. It now sets outp from ln, so
   outp is high when v(inp) > v(inn).

Gate tunnelling of the input pair
   In evaluation the losing device's channel sits at vdd under a gate at 0 V,
   which tunnels about 0.73 nA at fast, 70 C, and moves a floating plate by
   about 0.16 mV for each full-scale decision (0.03 mV at tt). It acts only
   while the plates are far apart. It is not fixed. A self-timed shut-off of
   the pair after the decision would remove it.

Comparator model decks
----------------------

Fine staircase parsed with the coarse count
   The offset deck runs two staircases of evaluations, one tran each, and
   counted its evaluations with ``repeat $count``. ngspice substitutes a
   shell variable once, where the loop is parsed, so the fine pass also
   looked for 13 falling clock edges in a run that held 11, and the last two
   measures failed (caught as errors by ``iqsar.blocks``). The loops inside
   now count with vectors. Vectors made by ``let`` belong to the plot that
   is current, and every tran makes a new one, so what one pass hands to the
   next is kept in shell variables.

Fine staircase disagreed with the coarse one on the schematic
   On the schematic the coarse staircase turned between 0 and +0.5 mV, and
   the fine one, which began at the coarse 0 V input, decided high there and
   never turned, so the deck stopped with no figure (``signoff sim CONFIG
   characterise --corner tt --schematic``, with the scratch configuration
   that the README names for the comparator's figures). The schematic's offset
   is 0 V, and an input within the simulator's error of the offset can
   decide either way on a second run. The fine staircase now starts one
   fine step below the coarse step and ends one above it, 13 evaluations,
   and gives +25 uV on the schematic at tt, which is 0 within its 50 uV
   step.

Biased comparator off in the noise operating point
   The noise deck's second comparator first shared the ramped supply, which
   is 0 V in an operating point, so its pair was off and the check gave a gm
   of 4 pA/V. It now has its own steady supply.

Hold inductors stopped the transient
   The inductors that hold xp, xn, lp and ln for .noise are 1 GH so that they
   are open over the whole sweep. Carrying the pair's current they stopped
   the integration-time transient at its first step ("timestep too small" at
   1 ps, on xnoise.xp). Through the transient that comparator is now held in
   reset on 1 nH, and ``alterparam`` gives it the high clock and the 1 GH
   before the noise run.

Integration time read in the supply ramp
   The common mode of lp and ln passes 0.1 V while the supplies ramp, so the
   first integration time was 90 ns. The measure now starts at the clock
   edge.

Noise sweep short of the bandwidth
   A ``dec 20`` sweep from 10 kHz to 133 MHz stopped at 125.9 MHz, the last
   point of its grid below the end. The sweep now spans exactly seven decades
   below the bandwidth, which puts its last point on it, and the deck prints
   that point (``comparator_noise_top_hz``). ``temper`` cannot be read in a
   ``.param``, so the temperature of the thermal check comes from a B source.

Model
-----

Probe current on a node of its own
   The first sampler deck drew a probe current from ``topp`` at the top
   level to read the switch's on-resistance from the drop across it, but
   sar_core does not bring the plates out, so the current flowed into a
   floating node and the drop came out as microohms. The deck now reads the
   input capacitance in track from the charge that each input step draws
   through 100 ohm, and the track time constant from the area between the
   input and the plate after the step. The on-resistance is that time
   constant over the plate's capacitance.

Input read during the kick
   The pedestal was first taken against the input node at the instant
   sample crossed vdd/2, when the turn-off charge is already kicking the
   inputs. It is now taken against the bench's ideal source, and only the
   ramp's effective delay, whose two slopes cancel the kick, still reads the
   node.

Pedestal in the effective delay
   The two ramps of the sampler deck first ran from 0 V to +0.8 V and to
   -0.8 V, so they crossed the sampling edge at +0.4 V and -0.4 V, where the
   pedestal differs by about 1.2 mV. That difference entered the effective
   delay as 0.3 ns of extra lag at every corner, and at slow the model's
   phase lagged the transistors' by 0.15 deg, one LSB on two of the 16 codes
   (agreement 0.71 LSB rms). Both ramps now cross 0 V at the sampling edge.
   The model then gives the transistors' 16 codes exactly at tt and at slow,
   checked offline against the same whole-converter runs.

Jitter at the wrong operating point
   ``deriv`` is not a measure function in ngspice, and the ``deriv()``
   vector printed ``ft_polyfit ... failed`` at slow, which the deck runner
   rightly took for an error. The edge rates were dropped, since the jitter
   uses the slew of the buffer's input. The .noise operating point was first
   set where the inverter after the buffer sat at half the supply. Through
   three inverting stages that point is so steep that the rounded input
   landed the chain near a rail at slow, and the input-referred noise came
   out as 40 mV. The point is now set on the buffer's first stage, whose gain
   is about ten.

Logic missing from the agreement run
   The agreement bench's whole-converter run failed at every corner in a
   clone under a folder from ``mktemp -d`` (``/tmp/tmp.RpuVM8nmCa``): every
   comparator-clock measure was out of interval, and the log said that
   ``/tmp/tmp.rpuvm8nmca/.../sar_control.vvp`` could not be opened. ngspice
   lowercases the sim_args string of a d_cosim model, so a path with capitals
   is lost, and the Icarus side never ran. An earlier clean clone lay under
   ``/tmp/ci_r3``, all lowercase, which hid it. signoff's own deck benches
   copy the logic into the run folder, and the block runner now does the
   same, under a lowercase name.

Linearity run time
   Two hundred draws took 3.9 CPU minutes, half of it numpy's BLAS threads
   and the code density of a ramp at 1/64 LSB. The command now holds numpy
   to one thread, and the model finds each of the 1023 transitions by
   bisection, which is exact because a SAR without redundancy gives a code
   that never falls as its input rises. A draw now takes about 1 CPU second,
   most of it loading Python and the kit's models.

Comparator layout
-----------------

PCell library lost its own temporary file
   A clean-clone run of ``signoff run signoff/comparator.toml`` failed one
   planted fault because its build stopped: the layout script could not load
   the kit's PCells, for want of ``/tmp/via_stack_code_pre.py``. The kit's
   library writes each PCell module, preprocessed, to that fixed name in the
   temporary folder and deletes it once loaded, and signoff builds the two
   faults at the same time, so one build deleted the other's file.
   ``layout/kit.py`` now gives each process a temporary folder of its
   own before it loads the library.

Wire loads refused by LVS
   The schematic still carried its estimated wire loads as ``cparasitic``
   elements, which LVS refuses as ideal elements that cannot be drawn. They
   were removed, since the extracted netlist now carries the wiring.

Lone via pads below the minimum area
   The via stacks on the supply rails and at the capacitors left 0.29 um pads
   alone on Metal2 and Metal4, 0.084 um2 against 0.144 um2 (M2.d, M4.d). A
   clkb track with its stub and its column at the same x was as short. These
   pads are now 0.38 um, and every track is at least 0.5 um long.

Well ties too far from the latch
   Once the channels grew, the PMOS row of the output latch lay more than
   20 um from the well tie at the top (LU.a). A second well tie now runs
   along the bottom of the well.

Offset from unequal wiring on lp and ln
   The first drawing gave each net one full-width track in each channel,
   stacked one above the other. The stacking order and the gate stubs that
   cross other tracks left lp with 14.9 fF and ln with 14.1 fF. The extracted
   comparator then read every +1 mV input as negative at tt, slow and fast
   (12 errors at each corner in the comparator bench), while the schematic
   made none. The p-side and n-side nets now share split tracks, the left
   half for the p side and the right half for the n side, so the wiring is
   an exact mirror image. lp and ln, which cross over, have a column on each
   side joined by a Metal4 strap between the wells. The extracted lp and ln
   now differ by 0.01 fF.

Columns loading the latch
   With the Metal3 columns 0.6 um apart, the split wiring gave lp and ln
   21.2 fF each, mostly from the columns beside them, which run the height
   of the block. At 1 um apart they have 15.3 fF.

Whole converter stopped with the extracted comparator
   The first adc run at tt with the extracted comparator, made before the
   adc bench had its evaluation guards, stopped with "timestep too small" at
   187.944 us, 6.6 ns after a rising clock edge, with the step at 3e-20 s and
   ngspice naming the sampler's deep n-well diode (see the transient stalls
   above). The comparator's regeneration time constant is about 300 ps at
   tt, against the bench's 25 ns maximum step. With the evaluation guards
   (``benches/evaluation_guard.spice``) the same run finished with 0.26 %
   and 0.24 deg and no undecided evaluation.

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

Logic bench
-----------

A wait on a queue that never woke
   The first run of ``benches/logic/sar_control_tb.sv`` ended on its
   watchdog after every conversion had been checked. It waited for the count
   of sampling edges to reach the stimulus length with the queue of expected
   codes empty, and Icarus does not wake a ``wait`` when a queue's size
   changes, so the moment when both held was missed. The bench now waits for
   the count of matched valid pulses, a plain variable.

Zero gap hidden by the event order
   With the hold register planted on the rising edge, sample fell on the
   same edge on which comp_clk first rose. The comparator model ran before
   the sampling-edge block in that time step, so it counted the evaluation
   against the previous conversion and the gap check never ran, although
   other checks failed. The model now waits 1 ps after each rising comp_clk
   edge, and the same fault reads as a zero gap.

Logic flow
----------

No gating check on comp_clk
   comp_clk is clk through an AND gate enabled by ``evaluate``, which changes
   after the falling edge. If ``evaluate`` rose before clk had fallen at the
   gate, the comparator would see a runt clock pulse at the end of cycle 4.
   OpenSTA inferred no clock gating check on that gate with
   ``sta_gated_clock_checks_enabled`` set, on ideal or on propagated clocks,
   nor with ``set_clock_gating_check`` on the gate. The cause was not found.
   The gate drives only a port and no register clock. A ``set_data_check``
   between the gate's pins was timed against the wrong clock edges (-782 ns
   of setup slack). ``flow/timing.tcl`` now finds the gate behind the port
   buffers and times its enable from the arrivals itself: ``evaluate`` must
   settle before clk rises at the gate and must change only after clk has
   fallen there. Both slacks enter the reported setup and hold figures. On
   the first routed layout the hold margin was 0.43 ns at slow and 0.18 ns at
   fast (``make flow``). ``tests/test_flow_timing.py`` runs the check on a
   small netlist, where an enable taken from the rising edge fails it.

Sampler layout
--------------

Isolated wells too small for their devices
   ``layout/sampler.py`` places each isolated well's devices and its
   well tie in one row, 0.6 um inside the well, which the kit's nmosi.b rule
   (1.24 um from nBuLay to Activ) needs. The schematic's wells did not hold
   them. The negative bias well grew from 4 to 9.76 um in length, the switch
   well from 5 to 8.7 um and the cascode well from 5 to 5.17 um. Their widths
   are unchanged.

Ring ties of the isolated wells
   One contact on each isolbox ring left most of the ring more than 6 um
   from a contact (LU.d). Contacts now run up both sides of every ring. The
   kit's LVS deck does not count the ring as a tie, since it lies under the
   diode marker.

Narrow devices in the PCells
   Under 0.3 um (xreln, xrelp, xon) the nmos and pmos PCells put the source
   and drain pads above the channel and start their Metal1 20 nm above the
   device's origin. The gate contact then sat 0.14 um from the pads (M1.b)
   and the stubs from the origin left the strips open (M1.d). Both now start
   from the tops of the PCell's own shapes.

Switch stayed open with the drawn wiring
   The first extraction of the sampler closed the switch once and never
   again at slow (``signoff sim signoff/millivolt_iq_sar.toml thd --corner
   slow`` gave -11.9 dBc). At each track start xlink must pull control down
   before xoff, fed from the boot top, charges the floating well through it.
   The gate carried 20.5 fF of wiring, control 16 fF and sampleb 80 fF, with
   2.1 fF between gate and control, because every column stood outside the
   side groups and the tracks were 0.55 um apart. The columns now stand at
   the middle of their own stubs, the pitch is 0.8 um, and gate, control and
   well never run on neighbouring tracks. That left 9.3, 8.0 and 10.2 fF,
   and the switch still stayed open. A hand run with only the grounded
   wiring capacitors closed it, as did one with only the coupling ones, so
   the margin was simply spent. xlink is now 2 um, and the thd run gives
   -87.9 dBc at slow.

Plate track under the input
   With a top plate track in the channel below the switch, the plate's
   strip crossed the vin track and the feedthrough bench gave -74.9 dB at
   tt. The plate now leaves on a Metal2 pin over its own strip. The
   remaining 0.56 fF from vin to the plate lies inside xsw, whose shared
   drain strip runs between its two source strips.

No extraction or LVS of the isolbox
   Magic extracts no isolbox, so ``signoff extract`` asks for the project's
   own netlist. ``layout/extract.py sampler`` flattens the layout, extracts
   it with Magic (capacitance only) and appends the five isolbox lines that
   the layout script writes beside the GDS. Flattening matters, because in
   a hierarchical extraction Magic gives each PCell's transistor the
   substrate as its body. ``signoff run signoff/sampler.toml`` refuses the
   schematic's isolbox in LVS ("neither a defined subcircuit nor a device of
   the kit"), although the kit's models define it. The kit's KLayout deck
   extracts the five isolboxes but connects their nBuLay terminal to
   nothing, so it cannot match either. ``make sampler-lvs`` runs netgen with
   the kit's setup on Magic's transistors and capacitors against the
   schematic and stands in until then. It does not check the isolboxes,
   which come from the layout script.

CDAC layout
-----------

Bit 9 light at the side columns
   In the first extraction bit 9 was 0.156 LSB light. The top-plate sheet
   stopped at the outer plate edges, while every inner unit has TopMetal1
   over the slots beside it, and bit 9 holds both side columns. The sheet
   now runs one slot's width (0.24 um) past the side plates, which leaves
   bit 9 at -0.023 LSB. With the vss frame beside it (see below) the first
   fix had been 0.54 um, which put the extra fringe on the frame.

Top-plate parasitic over its budget
   The whole plate may carry 30 fF, and the sampler and comparator take
   13.3 fF of it (the bench of the separate blocks, without the CDAC, since
   replaced by ``benches/top_parasitic_core.sp``), so the
   array's own share must stay under about 16.5 fF a side. It took three
   attempts, each measured with ``signoff sim signoff/cdac.toml cdac`` on
   the extraction.

   - The first cut gave 51.2 fF a side. Of it, 43.8 fF went to vss, from
     the sheet's edges to a vss Metal5 frame 0.24 um away and to the ring's
     TopMetal1 bands 1.64 um away (TopMetal1 is 2 um thick and only about
     0.85 um above Metal5).
   - The ring moved out (8 um pitch from the array), the side and top frame
     went, and the ring's bands moved to its outer half: 24.0 fF. A free
     sheet edge still costs 35 to 45 aF/um whatever lies beyond it, and the
     slots between plates let the sheet see the substrate (7.6 fF). Metal5
     strips under the free edges took more than they saved, and a ring
     farther out turned the vss part into substrate coupling.
   - Each unit now owns a Metal3 shield under the slot below it and the slot
     on its outer side, tied to its own column track, so the sheet's
     coupling through the slots goes to the bits in proportion. Each
     column's Metal5 runs 3.5 um past the sheet's top and bottom edges (the
     bottom piece over the tracks, tied to the column's bit, and to bits 5
     and 4 under the two centre columns, which came up short), and the vss
     frame over the bus band moved down below it: 13.8 fF, with bit_weight
     0.037 LSB at tt. The whole plate carries 27.1 fF at the worst corner.

Shield vias and spacing
   The Via3 on the first of six tracks stuck out of its shield, which must
   stay 0.21 um from the next unit's strip (V3.c1), and the first row's
   shields came 0.23 um from the vss bus where 0.24 um is needed (M3.e).
   The tracks of the shared centre columns moved 0.11 um outwards, and the
   shields reach 0.09 um below their slot. A bottom extension of 5 um
   shorted bits 4 to 7 through the ring's plates, and one of 4 um left its
   Via4 below the ends of the short bits' tracks, so the extension stays at
   3.5 um with its via 0.3 um below the grid.

Ring top plates left floating
   Without the ring's TopMetal1 bands each ring unit's top plate became a
   net of its own with about 0.08 fF to the array's top plate. The bands
   stay, on the ring's outer half.

Bench refused for its includes
   The bench first named the kit's header with ``.include``. signoff
   supplies the models and cells itself and refuses such a deck. Two AC
   runs with ``alter`` also failed on the N side, because ``if`` does not
   expand ``{$side}`` and vectors of one AC plot are gone after the next.
   The bench now holds two copies of the CDAC, one with each plate driven,
   in one AC run.

Whole-converter run time with 2,048 units
   With the schematic rewritten as one cap_cmim per unit, the adc bench at
   tt took 14.0 CPU minutes against 9.2 with one strip a bit, because the
   kit's cap_cmim puts a 55 mohm resistor in front of its capacitor and so
   adds a node a unit. ``layout/extract.py cdac`` merges each bit's units
   into one cap_cmim of the same area and perimeter, which has the same
   capacitance and the same mismatch spread, and keeps every wiring
   capacitance that Magic extracts. The whole converter simulates that
   netlist, and ``signoff/cdac.toml`` signs off Magic's own extraction with
   every unit. The extraction itself is cheap: Magic took 1.1 s and 57 MB
   for an 8 by 8 piece with its wiring and 3.5 s and 61 MB for the whole
   array (hand runs), and in the CI run of 7adf127 signoff's LVS and pex of
   the CDAC took 12 s each.

Drift on the held plates through rshunt
   ``rshunt=1e12`` ties every node to ground, the node inside each unit
   too, so a plate of 1,025 units sees about 1 nS and droops by some
   0.3 mV/us at 1 V. With the units of the schematic the driver bench first
   read a settling time of 294 ns at slow where the driver settles in 4 ns.
   Its settled level is now the line through the plate difference 3 and
   4.9 us after the edge, and the converter's benches simulate the merged
   extraction, which has one such node a bit.

Planted MSB fault left behind by the units
   The planted fault that gave each MSB one unit too few patched the strips
   of the old schematic and no longer applied, and the converter now
   simulates the drawn array in any case. A slip in the layout alone does not
   move the dnl row either. signoff checks that the project's extraction
   matches the schematic, parallel devices merged and their areas compared,
   and leaves the row unmeasured when it does not. The fault is now a slip
   made in the schematic and the drawn array alike, the dummy wired to the
   LSB's channel (``tests/faults/dummy_on_lsb.patch``), which a hand run of
   the linearity bench at tt read as a DNL of 1.06 LSB at 3 sigma.

Driver layout
-------------

Contacts off the 5 nm grid
   The ends of the vdd rail were not on the 5 nm grid, so its centred
   contacts landed on 1 nm positions, were written 0.161 um wide and read
   as contact bars (CntB.a1, CntB.b). The rail ends and the first contact
   are snapped to the grid.

Via pads under the minimum area
   A bare 0.29 um via pad is 0.084 um2, under the 0.09 um2 of Metal1 and the
   0.144 um2 of Metal2 (M1.d, M2.d), and so were the 0.3 um drains with
   their pads. The pads are stretched along their column to 0.29 by 0.36 um
   on Metal1 and 0.29 by 0.52 um on Metal2.

Source metal missed narrow devices
   With bit 9's inverters cut to a tenth (the planted effective-delay fault)
   the first patched layout failed LVS ("port vss lacks 2 sg13_lv_nmos
   source/drain"). Below 0.3 um the kit's PCell draws a 0.3 um tall Activ
   around the contacts, and the script's source metal, drawn from the
   device's nominal edge, missed the strip by 0.02 um. The source metal now
   starts at the middle of the strip. The clean layout is unchanged (XOR of
   all 16 layers empty) and signoff/cdac_driver.toml still passes.

Assembled core
--------------

Wiring held at typical in every corner
   Magic writes wiring as plain capacitors, which the kit's cap corners do
   not scale, so top_parasitic read 27.1, 27.0 and 27.1 fF at tt, slow and
   fast. Written as the kit's cparasitic, the project's extractions were
   refused by signoff's check of a given netlist ("Xc0 is no kit device,
   resistor or capacitor"), and so was a value of ``{c*cap_cpara}``.
   ``layout/extract.py`` now writes each wiring capacitor as ``C a b value
   m={cap_cpara}``, which is cparasitic's own ``c*cap_cpara``. On the
   separate blocks top_parasitic then read 27.05, 28.46 and 25.65 fF.

Gate overlap counted twice
   The project's extractions never set ``pre_layout=0`` on their
   transistors, as signoff's own do, so the kit's model added its own
   estimate of the gate wiring on top of Magic's. This had been in the
   sampler's extraction since it was drawn. Every MOS that the project
   extracts now gets ``pre_layout=0``, which took 0.6 fF off each top plate.

Probes of the flat core
   With the core listed as one extracted cell, signoff names a net below
   its instance as the flat netlist does, so ``v(xcore.xcomparator.lp)``
   became ``v(xcore.xcomparator_lp)``, and the core's script labels the
   blocks' inner nets that way (``xsampler_xp_boot``). A probe with a loop
   variable inside its path (``xsampler.x{$side}.gate``) was rewritten only
   up to the variable and found nothing, so ``benches/sampler_vmax.spice``
   names each sampler node once in full before its loop. The agreement
   bench runs the adc deck itself, so ``iqsar/blocks.py`` drops the deck's
   own schematic of a cell that the netlist defines and renames the probes
   below its instance in the same way.
   The blocks' own entries stay listed beside the core's, and a deck that
   holds a block alone still gets that block's own view.

Top-plate parasitic over budget in the first core
   The first drawn core read 32.8, 35.2 and 30.5 fF a side at tt, slow and
   fast against 30 fF. At tt the array's wiring gave 13.7 fF, the sampler
   4.0, the comparator 8.8 and the TopMetal2 wires between the blocks 6.4,
   at 90 to 150 aF/um with their via stacks. In the kit's Magic rules a
   wire's cost is almost all edge fringe, about 30 aF/um an edge on every
   level, so a narrower wire barely helps. Three steps closed it, each
   measured on the extracted core (``signoff sim signoff/sar_core.toml
   top_parasitic``):

   - The wires leave the sheet on TopMetal2, cross the ring through gaps
     left in its vss bands, and turn down to 0.2 um Metal5 at the array's
     edge: 5.0 fF of wires, 31.35, 33.57 and 29.12 fF. Turning nearer the
     bit extensions saved 0.3 fF more but moved it onto bits 8 and 9, and
     wider gaps saved 0.1 fF for four more missing ring units, so both were
     rejected.
   - The comparator's input tracks lost the vdd shields that stood 0.26 um
     away, which cut its input wiring from about 3 to 1.3 fF a plate, and
     its input pair was narrowed from 8 um, at 0.83 fF of gate a um in
     reset. A 3 um pair gave 27.52, 29.76 and 25.28 fF on the first wires
     and 26.1, 28.2 and 24.0 fF with the new ones (7c67f02), but it drooped
     the held plates at slow (next note), and so did a 4 um pair. With the
     new wires an 8 um pair gave 29.66, 31.72 and 27.60 fF, a 6 um pair
     30.31 fF at slow, and the 5 um pair that was kept 27.53, 29.61 and
     25.45 fF (hand runs on 7c67f02 with the pair changed).

Held plates drooping at slow with narrow input fingers
   With the input pair at 3 um (0.75 um fingers) or 4 um (1.0 um fingers),
   the droop bench at slow read 0.675 LSB where the 8 um pair gave 0.012,
   and ``make crossings`` read 0.67 and 0.81 LSB at ss_cold and at ss with
   the passives at their best case. The held topp at 1.0 V fell by about
   0.36 mV/us from the sampling edge on, with the comparator in reset,
   while topn at 0 V stayed. The comparator alone, at the same corner and
   input, draws under 1 pA from its input in an operating point, so the
   path was not found. 5 um (1.25 um fingers) and 6 um pairs gave 0.010 and
   0.011 LSB, and 5 um is kept. The droop row is judged at fast alone, so
   only the crossings and this hand run show it.

Ring centre left floating
   The first gaps in the ring cut its inner columns and the top band between
   the gaps off from vss. The core then read a false 31.10 fF, because the
   floating metal sits in series, and the CDAC bench stopped with "bit 0 of
   side n is more than 10 % off its weight". The vss bus now also drops onto
   the ring's inner column through a Via3 and Via4 stack.

TopMetal2 drops too close
   With the comparator's inn track shorter than inp, the core's two
   TopMetal2 drops to them stood 2.0 um apart at one corner, which failed
   TM2.b. The two input tracks are drawn with equal spans.

CDAC orders that moved the bit weights
   Two orders of the column pairs cut the coupling but failed bit_weight. A
   Metal4 track that runs under another bit's plates takes about 0.9 fF for
   each unit that it passes, half of it to the neighbouring track. With
   each bit's second column mirrored top to bottom the array read 801 fF of
   coupling and 0.072 LSB. With the second bits at the bottom of their
   columns and bit 5 stacked above bit 4 in the centre pair, 533 fF but
   0.077 to 0.091 LSB, because a track under another bit's slots takes part
   of that unit's top-plate capacitance. The array as drawn splits bit 5
   around bit 4 and gives the extensions under the two centre columns to
   bits 3 and 1: 560 fF and 0.014 LSB.
