Crossings
=========

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, on the schematic (the crossings
configuration gives no block a layout):

.. code-block:: console

   make crossings JOBS=3

which runs ``signoff sim crossings/crossings.toml feedthrough thd droop
comparator``. The sampler is held to its feedthrough and thd rows, the CDAC
drivers and the whole conversion loop to the droop bench (one real
conversion each way, with the RTL in d_cosim), and the comparator to its
decisions row. Every run finished and every row was met. The run took 19
minutes on 3 of 8 cores, 48 CPU minutes in all.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Feedthrough (dB)
     - THD (dBc)
     - Droop (LSB)
     - Undecided in droop
     - Comparator failures
   * - ss_cold
     - ss, 1.08 V, 0 C, wcs
     - -166.7
     - -94.4
     - 0.012
     - 0
     - 0
   * - ss_hot
     - ss, 1.08 V, 70 C, wcs
     - -149.4
     - -95.1
     - 0.013
     - 0
     - 0
   * - ff_hot_low
     - ff, 1.08 V, 70 C, bcs
     - -97.2
     - -94.1
     - 0.216
     - 0
     - 0
   * - ff_cold_high
     - ff, 1.32 V, 0 C, bcs
     - -141.7
     - -93.7
     - 0.132
     - 0
     - 0
   * - ff_passives_wcs
     - ff, 1.32 V, 70 C, wcs
     - -103.2
     - -96.5
     - 0.010
     - 0
     - 0
   * - ss_passives_bcs
     - ss, 1.08 V, 0 C, bcs
     - -165.3
     - -90.1
     - 0.015
     - 0
     - 0

The limits are those of the specification (feedthrough at most -60 dB, THD
at most -64 dBc, droop at most 0.5 LSB as a stretch) and the project's own
rows (no undecided evaluation, no wrong, late or undecided comparator
decision). The worst droop, 0.216 LSB at ff, 1.08 V and 70 C, comes from the
smaller kick of the negative hold bias at the low supply. No block needed a
change, so no crossing was added as a row.
