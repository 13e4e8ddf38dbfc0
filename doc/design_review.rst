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
       degrees). The logic bench with vd of both signs comes with the model.
   * - DR2
     - A counter that resets into track leaves the boot capacitors uncharged
       through reset, so conversion 0 reads about 512.
     - Serious
     - Reset is the hold state, the charger works in a static hold, and the
       bench holds reset for about eight clock cycles with the clock running.
     - ``benches/adc.sp`` uses conversion 0 and prints ``boot_v`` at the first
       sampling edge. The Icarus reset test comes with the logic bench.
   * - DR3
     - sample and comp_clk on the same edge let the first decision overlap the
       aperture, with up to 1 LSB of error near a zero crossing.
     - Serious
     - sample falls on the falling clk edge of cycle 4; the first evaluation
       starts 781 ns later.
     - ``rtl/sar_control.sv`` and ``benches/adc.sp``. The logic bench check
       of the gap comes with the model.
   * - DR4
     - The model lacked gain, lag, delay and comparator offset, which gives
       2.3 LSB rms against the transistors at fast.
     - Serious
     - The model takes each deterministic term from block simulations at the
       same corner, with noise and mismatch draws off in the agreement run.
     - The agreement row, which comes with the model (release 3).
   * - DR5
     - A static droop bench with dummies at full Vds predicted 2 to 9 LSB,
       which the model would have inherited.
     - Serious
     - The droop bench runs one real conversion each way. Feedthrough fits a
       sine plus a line. The switch is sized for Ron alone.
     - ``benches/droop.sp`` (stretch row at fast), ``benches/feedthrough.sp``.
   * - DR6
     - Without mismatch the offset cancellation was never exercised on
       transistors.
     - Minor
     - The iq rows also run with three fixed-seed mismatch samples, and the
       reformatter tests add a 20 LSB offset.
     - Rows iq_magnitude_mismatch and iq_phase_mismatch (samples 1 and 3
       run, sample 2 stops in ngspice and is open in ``signoff/pending``),
       ``tests/test_reformat.py``.
   * - DR7
     - The top-plate parasitic came to about 28 fF against a 22 fF budget.
     - Minor
     - Cp is budgeted at 30 fF a side (gain error under 0.8 %).
     - The iq magnitude rows.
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
     - A recorded over-range run at +3 and +6 dBFS comes with the datasheet
       (release 3).
   * - DR10
     - The SR latch leaves the supply ramp undecided and draws about 22 uW
       until its first decision.
     - Minor
     - Power is averaged over conversions 1 to 4 after reset.
     - ``benches/power.sp``.
