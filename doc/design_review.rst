Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. Each finding below was fixed in the plan before the circuits were
drawn up. The last column names the test or run that covers it in this
release, or the release that brings it.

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
     - Inputs below about -0.13 V open the off switch in hold and the code
       folds back.
     - Minor
     - Each input stays within -0.1 to 1.1 V. Codes saturate up to +2 dBFS.
     - ``make overrange`` (doc/overrange.rst), at fast: at +3 dBFS, with
       inputs down to -0.21 V, every code matches the model's clipped code.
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
       budget counts them as a delay of sum(R C^2)/CT: 0.6 to 0.8 ns, or
       0.05 to 0.07 degrees, from the on-resistances of the sample state at
       tt, slow and fast. The adc bench prints the signed errors beside the
       absolute ones (a lag shows as a negative phase error).
     - ``benches/adc.sp``: phase_error_signed_deg is -0.235 to -0.242 deg
       at tt, slow and fast, against 0.18 deg of lag through the source and
       the switch plus the driver delay.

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
   * - RV3
     - At the hold edge both inputs were kicked about 0.55 V down for about
       3 ns while the switches closed (vinn to -0.414 V at tt), which would
       reopen the off switch with an input near 0 V.
     - Serious
     - The switches' turn-off charge had no path but the inputs, whose
       common mode the source holds only through 200 kohm. A 480 fF
       cap_cmim from each input to vss takes it.
     - ``benches/adc.sp`` prints vin_min_mv, the lowest input within 20 ns
       of any sampling edge (127.7 mV at tt, 124.1 mV at fast, with inputs
       of about 0.15 V before the edges).
   * - RV4
     - Droop at fast was 7.1 LSB against the 0.5 LSB stretch limit, from
       the off switch's leakage with an input near 0 V.
     - Minor
     - The off gates are held at a pumped node about 0.2 V below vss in hold
       (attempt 2 of 2; a T-switch was estimated at about 2 LSB and not
       built). The change was reviewed, see below.
     - Stretch row droop at fast (0.076 LSB), and droop at the crossings
       (doc/crossings.rst).
   * - RV5
     - The CDAC strips of 2 to 512 units are 0.75 to 0.88 um wide, under the
       MIM minimum width of 1.14 um.
     - Minor
     - ``circuits/cdac.spice`` says that each strip is the electrical
       equivalent of 2^i drawn units, not a drawable device.
     - The CDAC is not drawn in this release.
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
     - None in the circuit. The droop bench, which runs a real conversion,
       gives 0.076 LSB at fast and is run at the crossings.
     - Stretch row droop, doc/crossings.rst.
   * - SR3
     - The clamp releases neg about 1 ns after sampleb, while its time
       constant with the gates' 75 fC is 0.5 to 0.65 ns, so 16 to 22 mV of
       that charge stays on neg and is lost from the kick.
     - Minor
     - None yet. The simulated kick (-0.19 V at slow, -0.23 V at fast)
       already includes the residue.
     - Droop bench at fast and at the crossings.
   * - SR4
     - The clamp's own leakage (about 1.4 nA at fast) is missing from the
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
