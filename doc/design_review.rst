Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. Each finding below was fixed in the plan before the circuits were
drawn up. The last column names the test or run that covers it in this
release, or the release that brings it. Unless a row says otherwise, its
figures come from the clean-clone ``bash .ci/run`` of commit 7adf127, with
every analog block simulated from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With bp = D vref, vd = +0.3 V keeps every bit and gives code 1023, and a
       +1 V input drives the plates to 1.5 V and -0.5 V.
     - Serious
     - bp = (not D) vref and bn = D vref, topp to the comparator's inp, a high
       comp_p keeps the bit, so D = 512 + vd/LSB.
     - ``benches/adc.sp`` (a complemented code turns the phase by 180
       degrees), and row logic_bench, whose codes span vd of both signs.
   * - DR2
     - A counter that resets into track leaves the boot capacitors uncharged
       through reset, so conversion 0 reads about 512.
     - Serious
     - Reset is the hold state, the charger works in a static hold, and the
       bench holds reset for about eight clock cycles with the clock running.
     - ``benches/adc.sp`` uses conversion 0 and prints ``boot_v`` at the first
       sampling edge. Row logic_bench checks the hold state in reset and
       conversion 0, and row logic_reset counts unknown outputs in Icarus.
   * - DR3
     - sample and comp_clk on the same edge let the first decision overlap the
       aperture, with up to 1 LSB of error near a zero crossing.
     - Serious
     - sample falls on the falling clk edge of cycle 4; the first evaluation
       starts 781 ns later.
     - ``benches/adc.sp``, and row logic_bench, which checks the gap in
       every conversion. The planted fault hold_on_rising_edge brings the
       overlap back and is caught there.
   * - DR4
     - The model lacked gain, lag, delay and comparator offset, which gives
       2.3 LSB rms against the transistors at fast.
     - Serious
     - The model takes each deterministic term from block simulations at the
       same corner, with noise and mismatch draws off in the agreement run.
     - The agreement row at every corner. The model takes the plate
       capacitances, the input capacitance in track, the effective delay,
       the pedestal and the droop from ``benches/model/sampler.sp`` and the
       offset from ``benches/model/comparator_offset.sp``.
   * - DR5
     - A static droop bench with dummies at full Vds predicted 2 to 9 LSB,
       which the model would have inherited.
     - Serious
     - The droop bench runs one real conversion each way. Feedthrough fits a
       sine plus a line. The switch is sized for Ron alone.
     - ``benches/droop.sp`` (stretch row at fast), ``benches/feedthrough.sp``.
       The model's droop comes from five holds after real conversions'
       sampling edges in ``benches/model/sampler.sp``.
   * - DR6
     - Without mismatch the offset cancellation was never exercised on
       transistors.
     - Minor
     - The iq rows also run with three fixed-seed mismatch samples, and the
       reformatter tests add a 20 LSB offset.
     - Rows iq_magnitude_mismatch and iq_phase_mismatch (three samples in
       CI, ten at tt and at slow in ``make sweep``),
       ``tests/test_reformat.py``.
   * - DR7
     - The top-plate parasitic came to about 28 fF against a 22 fF budget.
     - Minor
     - Cp is budgeted at 30 fF a side (gain error under 0.8 %).
     - The iq magnitude rows, and the model, which takes each plate's whole
       capacitance from the MSB's step in hold (``benches/model/sampler.sp``).
   * - DR8
     - The cascode of the bootstrap sees about 1.45 V and the switch gate up
       to 1.9 V for a nanosecond at fast.
     - Minor
     - No device may see more than 1.65 V between two terminals.
     - ``benches/adc.sp`` prints ``sampler_vmax`` at every corner.
   * - DR9
     - Inputs below vss open the off switch in hold and the code
       folds back.
     - Minor
     - Each input stays within 0 to 1.1 V. Codes saturate up to +2 dBFS.
     - ``make overrange`` at commit 7adf127 (doc/overrange.rst), at fast:
       at +3 dBFS, with inputs down to -0.21 V, every code matches the
       model's clipped code.
       At +6 dBFS, down to -0.50 V, the codes in range between the clipped
       ones are off by up to 58 LSB.
   * - DR10
     - The SR latch leaves the supply ramp undecided and draws about 22 uW
       until its first decision.
     - Minor
     - Power is averaged over conversions 1 to 4 after reset.
     - ``benches/power.sp``.

A second reading of the plan found one more case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The tracking current also flows through the bottom-plate drivers, and
       their drop is stored with the charge. Minimum-size drivers (about
       13 kohm) would add 16 ns, or 1.5 degrees, of lag, and an unsigned
       figure would not show that the error is a lag.
     - Serious
     - The drivers are scaled with their bit's capacitance, and the lag
       budget counts them as a delay of sum(R C^2)/CT: 0.60, 0.75 and
       0.98 ns at fast, tt and slow, or 0.05 to 0.09 degrees
       (``lag_drivers_ns`` of the model bench at 078edb6, corrected by RV18
       from the 0.6 to 0.8 ns first given here). The adc bench prints the signed errors beside the
       absolute ones (a lag shows as a negative phase error).
     - ``benches/adc.sp``: phase_error_signed_deg is -0.271, -0.276 and
       -0.191 deg at tt, slow and fast, a lag.

Review of the first release
---------------------------

The first release was read against its own runs. These faults were found and
repaired in the second.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Gear integration damped the comparator's regeneration, so some
       evaluations sat balanced for a whole high phase and about one run in
       six stopped with "timestep too small".
     - Serious
     - Breakpoints every 250 ps through each regeneration
       (``benches/evaluation_guard.spice``), and a count of undecided
       evaluations in every bench that holds the comparator.
     - Rows adc_undecided, adc_undecided_mismatch and droop_undecided at 0,
       and ``make sweep`` (doc/sweeps.rst).
   * - RV2
     - The power window was conversions 1 and 2, while the CDAC's switching
       energy depends on which phase of the carrier is converted, so the
       figure moved with the excitation's phase.
     - Minor
     - The power bench averages over conversions 1 to 4 (rising sample
       edges 2 to 6 after release), which hold p, -q, -p and q once each.
     - ``benches/power.sp``, row power (1.40 uW at tt).
   * - RV3
     - At the hold edge both inputs were kicked about 0.55 V down for about
       3 ns while the switches closed (vinn to -0.414 V at tt), which would
       reopen the off switch with an input near 0 V.
     - Serious
     - The switches' turn-off charge had no path but the inputs, whose
       common mode the source holds only through 200 kohm. A 480 fF
       cap_cmim from each input to vss takes it.
     - ``benches/adc.sp`` prints vin_min_mv, the lowest input within 20 ns
       of any sampling edge (128.1 mV at tt, 123.8 mV at fast, with
       inputs of about 0.15 V before the edges).
   * - RV4
     - Droop at fast was 7.1 LSB against the 0.5 LSB stretch limit, from
       the off switch's leakage with an input near 0 V.
     - Minor
     - The off gates are held at a pumped node about 0.2 V below vss in hold
       (attempt 2 of 2; a T-switch was estimated at about 2 LSB and not
       built). The change was reviewed, see below.
     - Stretch row droop at fast (0.110 LSB), and droop at the
       crossings (doc/crossings.rst, commit f8286ae, worst 0.232 LSB).
   * - RV5
     - The CDAC strips of 2 to 512 units are 0.75 to 0.88 um wide, under the
       MIM minimum width of 1.14 um.
     - Minor
     - ``circuits/cdac.spice`` said that each strip was the electrical
       equivalent of 2^i drawn units, not a drawable device. The schematic is
       now one unit a cap_cmim, and the CDAC is drawn.
     - ``signoff/cdac.toml`` (LVS of 2,048 units, and row bit_weight).
   * - RV6
     - The comparator bench ran in no row.
     - Minor
     - It moved to ``signoff/comparator.toml``, where its row decisions
       counts wrong, late and undecided evaluations on the extracted layout.
     - Row decisions at tt, slow and fast.

Review of the sampler change
----------------------------

The negative hold bias and the input capacitors were reviewed from the
specification and the changed plan alone, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A hold that starts without a falling sample edge (reset, an operating
       point, a bench that starts in hold) never gets the kick, so neg sits
       about 0.075 V above vss and the off switch leaks more than before.
       Feedthrough taken in such a hold would read about -55 dB, and a
       model that takes leakage from a static hold would see the same.
     - Serious
     - Every bench that measures hold enters it through a real sampling
       edge: feedthrough tracks from 2 to 4 us first, thd samples 128
       times, droop and adc run real conversions. The model must take its
       leakage along a hold entered the same way.
     - Rows feedthrough, thd and droop. ``benches/model/sampler.sp`` enters
       each of its holds through a real sampling edge, and the model's droop
       comes from those holds (row sndr).
   * - SR2
     - The plan's droop budget of 5 pA/um does not match its own claim, and
       a hand integration at fast gave 0.17 to 0.30 LSB where the plan said
       under 0.1 LSB.
     - Minor
     - None in the circuit. The droop bench runs a real conversion and is
       run at the crossings.
     - Stretch row droop (0.110 LSB at fast), doc/crossings.rst.
   * - SR3
     - The clamp releases neg about 1 ns after sampleb, while its time
       constant with the gates' 75 fC is 0.5 to 0.65 ns, so 16 to 22 mV of
       that charge stays on neg and is lost from the kick.
     - Minor
     - None yet. The kick simulated in the second release's droop runs
       (-0.19 V at slow, -0.23 V at fast) already includes the residue.
     - Droop bench at fast and at the crossings.
   * - SR4
     - The clamp's own leakage (about 1.4 nA at fast, by hand) is missing from the
       budget of neg.
     - Minor
     - The simulations include it. A later layout can halve the clamp.
     - Droop bench at fast.
   * - SR5
     - The plan gives two leakage figures for the same switch and an input
       range of -0.1 to 1.1 V, while +2 dBFS reaches -0.129 to 1.129 V.
     - Minor
     - The datasheet will state one figure and the range at each supply.
     - The datasheet (not built in this release).

Review of releases 2 and 3
--------------------------

The second and third releases were read against their runs and the plan
beyond the specification. These faults were repaired in the fourth, which
also draws the CDAC and its drivers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV7
     - The crossings ran on schematics with no wire loads (the crossings
       configuration had no layout key), so the ss_cold crossing read
       -166.7 dB of feedthrough where the extracted sampler reads -77.3 dB at
       slow, and the wiring that once left the switch open at slow could
       not show.
     - Serious
     - The crossings configuration and the converter's both include
       ``layout/cells.toml``, which gives every drawn block its layout and
       simulated netlist. ``make sweep`` runs the converter's configuration.
     - ``make crossings`` at commit f8286ae (doc/crossings.rst): every row
       met on the four extractions, feedthrough -77.9 dB at ss_cold. A first
       run at fd00284 found the held-sample bound too tight (RV9).
   * - RV8
     - The comparator and jitter decks loaded the plates with ideal 3.7 pF
       capacitors.
     - Minor
     - Both load them with the CDAC's extraction, its bottom plates at the
       sample-state levels, and the jitter deck with the drivers too.
     - Row decisions of ``signoff/comparator.toml`` at tt, slow and fast (0
       failures), and the model bench's jitter estimate (57, 110 and 41 fs at tt, slow
       and fast).
   * - RV9
     - The THD bench scored only the spectrum of the held record, so a
       switch that never opens still passed.
     - Serious
     - The post compares each held sample with the input at its own
       sampling edge and refuses the record beyond 4 LSB, which the lag and
       pedestal leave room for at every crossing (3.3 LSB at worst).
     - Row thd_held_error_lsb at slow (2.06 LSB), the crossings, and
       ``tests/test_bench.py`` (known pedestals, a switch that never opens,
       missing and garbled records).
   * - RV10
     - sampler_vmax was only printed, and only for the -3 dBFS tissue.
     - Minor
     - Rows sampler_vmax (droop bench, full-scale DC of either sign) and
       sampler_vmax_tissue (adc bench), each at most 1.65 V at every
       corner, from one shared check (``benches/sampler_vmax.spice``).
     - Row sampler_vmax: 1.433, 1.484 and 1.544 V at tt, slow and fast
       (sampler_vmax_tissue 1.425, 1.343 and 1.544 V).
   * - RV11
     - The model's droop came from holds with the DAC parked in the sample
       state, where the off switch sees almost no voltage.
     - Minor
     - Each of the five holds of the model's sampler deck runs the
       successive approximation of its level on the DAC, with real driver
       edges. At fast the held value now grows (0.22 LSB over a conversion)
       where it decayed (0.18 LSB in a hand run of the previous deck), as
       the droop bench shows too.
     - The model and agreement rows. The agreement at fast is 0.50 LSB rms.
       A hand run of the model on the same block figures with the old droop
       gave the same codes, so the change from 0.71 LSB comes from the
       drawn CDAC, not from the droop.
   * - RV12
     - The sampler's sizing comments gave Ron 216 ohm at slow and about
       0.1 V of charge sharing, both schematic figures, against 357 ohm
       with the drivers and a boot 0.17 to 0.22 V under the supply.
     - Minor
     - Each comment says what it counts and the run that shows it: the
       switch alone, extracted, 257 ohm at slow and vin = 1.0 V (a hand
       run of a 20 uA step into the plate), 357 ohm with the drivers
       (ron_ohm of the model bench), and 0.16 to 0.18 V of charge sharing
       at slow, nearly all of the boot's loss (boot_v of the adc bench).
     - ``circuits/sampler.spice``. boot_v is 0.98, 0.91 and 1.02 V at tt,
       slow and fast, and ron_ohm 220, 355 and 181 ohm.

Review of the drawn CDAC and drivers
------------------------------------

The fourth release was read against its layout scripts, its extraction and
its runs, and the neighbours of the drawn array were counted with the
script's own assignment. These faults were repaired in the fifth release,
which also draws the analog core as one block. Unless a row says otherwise,
its figures come from the clean-clone ``bash .ci/run`` of commit 4fac9f1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV13
     - The dummy ring stands 8 um out, so the 124 edge units of a grid have
       no MIM at the array pitch beside them, and 92 of them were bit 9,
       whose share is 62. An etch error d of the edge units moved the MSB
       step by about 60 d LSB, which neither the kit's model nor any row
       could show.
     - Serious
     - Every bit gets close to its share of the edge units (PR5). The
       outermost column pair is mixed, as the centre pair is, so bits 9, 8,
       7 and 6 hold 64, 32, 16 and 8 of the 124. ``layout/cdac.py`` checks
       each bit's count against its share and writes the table of edge
       units that the linearity bench reads.
     - Own rows dnl_edge and inl_edge, with every edge unit 0.5 % small on
       top of each of the 200 draws: 0.377 and 0.257 LSB at 3 sigma.
       On the old array the same bench gave 0.713 LSB of DNL, over the
       0.7 LSB limit (hand run of ``signoff sim ... linearity --samples
       200`` at 8c5da1d).
   * - RV14
     - Bit 9 owned every odd column pair, so 960 of the 1024 unlike
       neighbours of a grid involved it. The extraction held 1.12 pF
       between the bottom plates of different bits on each side, which the
       drivers charged from vref at every step.
     - Serious
     - Like bits stand side by side in column pairs, still mirrored about
       the centre, with the edge shares of RV13 chosen in the same order.
       The Metal3 slot shields no longer reach under the neighbouring
       plate, and columns with few tracks spread them over 2.1 um.
     - Own row cdac_coupling of ``signoff/cdac.toml`` (benches/cdac_coupling.sp
       on the extracted array): 560.5 fF a side, 164 fF of it between
       bits 8 and 9, against 1124.5 fF before (hand run at 8c5da1d). Row
       bit_weight fell to 0.014, 0.013 and 0.015 LSB.
   * - RV15
     - Magic writes wiring as plain capacitors, so the kit's cap corners
       scaled the units and not the wires, and top_parasitic read 27.1,
       27.0 and 27.1 fF at tt, slow and fast.
     - Minor
     - ``layout/extract.py`` writes every wiring capacitor with
       ``m={cap_cpara}``, the scaling of the kit's cparasitic, which
       signoff's check of a given netlist accepts where it refuses
       cparasitic itself (doc/design_notes.rst). signoff's own
       extractions, of the comparator and the drivers in their block
       configurations and the model's block runs, still write plain
       capacitors held at typical.
     - Row top_parasitic: 27.5, 29.6 and 25.4 fF at tt, slow and fast on the extracted
       core, moving with the corner.
   * - RV16
     - No row saw the drivers' share of the lag. Bit 9's inverters cut to
       a tenth in the schematic and the layout alike passed LVS, settled
       well inside half a clock and moved the 250 kHz phase by about a
       quarter of a degree, while at 1 MHz they add about 1 degree.
     - Serious
     - Own row effective_delay: the model bench's delay of the held value
       behind the input node, at most 2.5 ns. The sampler deck now also
       measures each driver's R C from the bottom plates' recovery, so the
       lag is given term by term (RV17).
     - Row effective_delay: 1.37, 2.13 and 1.15 ns at tt, slow and fast. Fault
       ``tests/faults/driver_bit9_tenth.patch`` (caught in the clean-clone ``bash .ci/run`` of commit 4fac9f1); a hand
       run of the model bench on the patched copy gave 4.65, 6.58 and
       3.67 ns at 0983177, and signoff/cdac_driver.toml still passed on it.
   * - RV17
     - The lag budget for the 1 MHz carrier (2.2 to 3.5 ns) was taken
       before the array was drawn. The drawn blocks gave 2.8, 3.7 and
       2.4 ns on the 250 kHz tissue.
     - Minor
     - The model bench prints the lag term by term (source and series
       resistance, switch, drivers, aperture) for the nominal tissue at
       250 kHz and 1 MHz, and the datasheet gives it at every corner from
       the assembled core's runs.
     - doc/datasheet_model.rst, generated from the model bench's logs of
       the clean-clone ``bash .ci/run`` of commit 4fac9f1. The correction at 1 MHz is not built yet.
   * - RV18
     - The README put the 464 fF between bits 8 and 9 down to tracks under
       each other's plates, though those bits never shared a column;
       ``benches/cdac.sp`` said the shields were on vss, where each is tied
       to its own track; ``circuits/cdac_driver.spice`` gave 0.6 to 0.8 ns
       of driver delay, where its slow resistances give about 1.0 ns.
     - Minor
     - Each text corrected. The README gives the new coupling and its
       cause, ``benches/cdac.sp`` says where the shields are tied, and the
       driver comment gives 0.60, 0.75 and 0.98 ns at fast, tt and slow
       (``lag_drivers_ns`` of the model bench at 078edb6, drivers and CDAC
       extracted).
     - Reading.

Review of the operating range
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV19
     - Hand runs, extracted core: -0.1 V held on one input leaks its
       plate at fast; common mode 0.8 V leaves the comparator undecided at
       slow.
     - Minor
     - Datasheet: 0 to 1.1 V, common mode 0.3 to 0.7 V.
     - Reading.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR3
     - At the smallest pitch TopMetal1 merges into one sheet, so a centre
       unit of the 32 by 32 grid has no bottom-plate channel that avoids
       every MIM and TopMetal1.
     - Serious
     - Bottom plates are wired on Metal4 tracks directly under other units'
       Metal5 plates, to Metal3 buses under a vss frame below the grid.
       Each unit owns a Metal3 shield under two of its slots, so the sheet
       couples to the bits in proportion, and each bit's systematic error is
       held to 0.05 LSB (0.18 fF).
     - Row bit_weight of ``signoff/cdac.toml`` (0.037, 0.034 and 0.040 LSB
       at tt, slow and fast), rows dnl and inl from the extracted CDAC (0.35
       and 0.29 LSB),
       and row top_parasitic (27.1 fF a side at worst).
   * - PR5
     - A dummy ring at the array pitch overruns the top-plate budget and
       cannot be contacted. vss Metal5 0.24 um from the sheet's edges cost
       43.8 fF in the first cut of the array, and TopMetal1 must stand
       1.64 um from the sheet (TM1.b), which needs a pitch of at least
       3.68 um.
     - Serious
     - The edge error is made a gain error rather than DNL: every bit gets
       close to its share of the edge units (RV13), and the ring stays
       8 um out.
     - Rows dnl_edge, bit_weight and top_parasitic (RV13 to RV15, figures
       from the clean-clone ``bash .ci/run`` of commit 4fac9f1), DRC and LVS
       of ``signoff/cdac.toml``.
   * - PR9
     - About 300 fF of the bottom-plate coupling lies inside and beside the
       centre pair in any order, so 0.6 pF a side needs at most five unlike
       boundaries a half.
     - Minor
     - The order was chosen with the edge shares of PR5, and the shields'
       reach under the neighbouring plates was cut (RV14). The 1 MHz record
       length belongs to the carriers, which are not built yet.
     - Row cdac_coupling, 560.5 fF a side in the clean-clone ``bash .ci/run``
       of commit 4fac9f1.
