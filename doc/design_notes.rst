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
