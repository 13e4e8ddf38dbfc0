millivolt-iq-sar
================

millivolt-iq-sar is a 10-bit, 40 kS/s differential SAR ADC on sg13_lv devices
of IHP SG13G2. It samples a 250 kHz bioimpedance carrier directly, with no
mixer in front. Sampling every 25 us advances the carrier by 6.25 cycles, so
conversion n holds p, -q, -p, q in turn, and one sampler and one converter
give both I and Q with the same gain and the same delay. The Python package
``iqsar`` turns each group of four codes into p and q, removes the offset over
the sign pairs, and returns the impedance against the excitation current.

The converter has four analog blocks and one logic block:

- a differential bootstrapped NMOS sampling switch, with a pumped negative
  gate bias in hold and a 480 fF reservoir on each input;
- a binary cap_cmim CDAC of 2 x (512 ... 1 + 1) units of 3.6 fF, sampled on
  its top plates, with conventional switching;
- its bottom-plate inverter drivers on vref;
- a StrongARM comparator with a 5 um PMOS input pair and an SR latch;
- the conversion control ``rtl/sar_control.sv``.

The four analog blocks and the kit's buffers that face the logic are drawn
as one block, ``sar_core`` (``layout/sar_core.py``), 230.0 by 269.8 um.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - Differential input around vref/2. Full scale is +-vref differential,
       so 1 LSB is 1.953 mV at vref = 1.0 V.
   * - vref
     - supply
     - 1.0 V reference of the CDAC drivers, from a source of at most 10 ohm
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clk
     - in
     - 640 kHz, 16 cycles a conversion
   * - rst_n
     - in
     - Active low, asynchronous assert, released on the second rising clk
       edge. Reset is the hold state, in which the boot capacitors charge.
   * - code[9:0]
     - out
     - Offset binary, D = 512 + vd/LSB
   * - valid
     - out
     - High for one clk cycle when code and phase are loaded
   * - phase[1:0]
     - out
     - Conversion index mod 4, which selects p, -q, -p or q

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Reference vref
     - 1.0 V at every corner
   * - Each input
     - 0 to 1.1 V, at a common mode of 0.3 to 0.7 V. An input held at
       -0.1 V fails at fast, because the off switch conducts in hold, and a
       common mode of 0.8 V fails at slow, because the comparator is left
       undecided (design review RV19).
   * - Clock
     - 640 kHz, 1 ns edges, running through reset
   * - Reset
     - At least four clk cycles after the supplies settle

Inputs beyond full scale saturate at codes 0 and 1023 as long as each input
stays above about -0.2 V. ``make overrange`` drove the adc bench's tissue at
+3 and +6 dBFS at fast, on transistors with the sampler and comparator
extracted (doc/overrange.rst). At +3 dBFS, with the inputs down
to -0.21 V, every code matched the model's clipped code. At +6 dBFS, down to
-0.50 V, the clipped codes were still right, but the codes in range between
them were off by up to 58 LSB, because the input kept swinging below vss
while they were held and the off switch conducted.

Timing
------

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0 to the middle of 4
     - Track. sample is high and the DAC is in the sample state (D = 512).
   * - Falling clk edge in cycle 4
     - sample falls. This is the sampling instant and the phase reference.
   * - 5 to 14
     - Ten decisions, the first 781 ns after the sampling edge. The
       comparator evaluates while clk is high and the SAR register takes the
       result on the falling edge.
   * - 15
     - code and phase are loaded and valid is high for the cycle. The DAC
       returns to the sample state on the falling edge.

The effective sampling instant lies 1.37, 2.13 and 1.15 ns before the fall of sample
at the sampler at tt, slow and fast, because the plate lags its input
through the switch and the drivers (``effective_delay_ns`` of the model
bench, row effective_delay, from the sampler deck on the assembled core's
extraction). The tracking lag of a source adds to it. For the bench's tissue
of 358 ohm at -10.3 deg through 100 ohm a side, the recovered phase lags the
analytic value by 0.27, 0.27 and 0.19 deg (adc bench, transistors on the assembled
core's extraction). The lag is given term by term with the model's
parameters below. Both come from the clean-clone ``bash .ci/run`` of commit 4fac9f1.

Each top plate carries 27.5, 29.6 and 25.4 fF at most besides the units of its bits and
dummy at tt, slow and fast (row top_parasitic, ``benches/top_parasitic_core.sp``
on the assembled core's extraction with the sampler in hold and the
comparator's clock low, same run). About 13.6 fF of it is the array's own
wiring at typical (``benches/cdac.sp`` in ``signoff/cdac.toml``, same run),
about 5.0 fF the wires between the blocks (a hand extraction of the wires
alone at b77de85), and the rest the sampler's switch and the comparator's
input. It raises the codes by Cp/CT, 0.69, 0.68 and 0.70 % (``gain_error_pct`` of the
model bench), which the model carries.

The project's own extractions (``layout/extract.py``: the sampler, the CDAC
and the core) write every wiring capacitor with the kit's cap corner as its
multiplier, as the kit's cparasitic does, so their wiring is 10 % heavier at
slow (wcs) and 10 % lighter at fast (bcs). signoff's own extractions of the
comparator and the drivers, which their block configurations and the
model's comparator runs simulate, write plain capacitors, held at typical in
every corner (101 capacitors and 96.6 fF in the comparator, 226 and 91.0 fF in the drivers, in the same run).

Results
-------

Every row of the specification and the project's own rows, with the figure
at each corner. Rows run on the whole converter (adc, power, droop,
agreement and top_parasitic) simulate the flat extraction of the assembled
core, wires between the blocks included, with the CDAC's units merged into
one device a bit of the same area and perimeter. The block rows simulate
each block's own extraction: the sampler and the CDAC the project's, the
comparator and the drivers signoff's. Model rows run the model of ``iqsar/model.py`` with parameters
from block simulations at the same corner. Each bench runs with
``signoff sim signoff/millivolt_iq_sar.toml BENCH --corner X``, and
``signoff run signoff/millivolt_iq_sar.toml`` runs them all. A row marked
open stands in ``signoff/pending``. The logic and flow rows have no corner,
and their figure stands in the tt column. The droop row is a stretch row.

.. include:: datasheet_results.rst

Error and noise model
---------------------

The model follows the sampler budget of G. Avitabile, A. Cidronali and
G. Manes, "S-band digital downconverter for radar applications based on a
GaAs MMIC fast sample-and-hold", section 4 (aperture, feedthrough, droop and
jitter), and adds kT/C, comparator noise, capacitor mismatch and the
deterministic terms that the transistors show. Each conversion is modelled
as follows:

- The source, its series resistance and the input capacitance in track set
  the input node, and the held difference is that node one effective delay
  after the sampling edge, plus the pedestal (a cubic in the held value),
  jitter and kT/C on the two plates.
- At each decision the plates have drooped at the rate measured in a held
  conversion at that level and followed the input by the feedthrough ratio.
  Comparator noise and offset are added, and the bit is kept when topp -
  topn, less the DAC's move from the sample state, is above the offset.
- Each bit moves the plate difference by vref (Cp_i/Cp + Cn_i/Cn), with the
  bit capacitances from ngspice and each plate's whole capacitance from the
  MSB's step in hold.

The block decks in ``benches/model/`` run through the corner's header and
the cells' netlists:

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures
   * - ``cdac.sp``
     - Bit capacitances of both arrays at 250 kHz
   * - ``sampler.sp``
     - Five held DC levels, each after a real sampling edge (pedestal,
       droop, input capacitance, track time constant), the MSB's share of
       each plate, and the effective delay from two ramps that cross 0 V at
       the sampling edge
   * - ``jitter.sp``
     - Aperture jitter, an estimate from .noise of the edge path
   * - ``comparator_offset.sp``, ``comparator_noise.sp``
     - Offset with kickback, and input noise, an estimate from .noise
   * - ``../feedthrough.sp``
     - Hold-mode feedthrough ratio

Noise figures are estimates from .noise, because ngspice has no periodic
noise analysis and its devices are silent in transient.

The model bench prints its parameters beside SNDR, and the lag of the
sampling network term by term: the source and its series resistance,
(Re(Zt)/2 + Rs) Cin for the bench's tissue, the switch (the track time
constant), the drivers (sum(R C^2)/CT from each bottom plate's recovery)
and the aperture (the rest of the effective delay). The 1 MHz figures take
the same tissue at 1 MHz, where the converter is not yet run.

.. include:: datasheet_model.rst

In the agreement bench the model gives the 16 codes of the transistors'
run exactly at tt and at slow, and within one LSB at fast (0.50 LSB rms),
with the transistors on the assembled core's extraction. The model takes its droop
from holds in which the DAC runs the successive approximation of each
level, as in a conversion.

Open items
----------

The sampler's and the core's own configurations (``signoff/sampler.toml``,
``signoff/sar_core.toml``) each have one open item, their LVS. signoff's
LVS stops on the kit's isolbox device, so ``make sampler-lvs`` and ``make
sar_core-lvs`` stand in: netgen with the kit's setup matches Magic's
extraction of the transistors and capacitors, with their isolated-well
bodies, to the schematics. They do not check the isolboxes themselves.
Every row of the converter's configuration is met.

Curves
------

The plots are drawn by ``scripts/datasheet_plots.py`` (``make datasheet``)
from the model, linearity and agreement runs of the clean-clone ``bash .ci/run`` of commit 4fac9f1.

.. figure:: sndr_spectrum.png

   Output spectrum of the -1 dBFS tone at 250.51 kHz, 1024 conversions, at
   the corner with the lowest SNDR (model, with noise and one capacitor
   mismatch draw).

.. figure:: linearity.png

   DNL and INL of every capacitor mismatch draw at tt (model, bit
   capacitances from ngspice on the extracted CDAC).

.. figure:: iq_points.png

   p and q of each group of four conversions from the agreement bench's
   transistor run and from the model, against the analytic tissue value at
   the first sampling edge. The carrier is locked to the clock, so the four
   groups of a run fall on one point, and tt and slow give the same codes.

Layouts
-------

.. figure:: comparator_layout.png

   Comparator, 26.6 by 44.7 um, with its input pair A B B A between dummies.

.. figure:: sampler_layout.png

   Sampler, 100.8 by 81.4 um, with its two switch paths mirrored about the
   hold-bias circuit.

.. figure:: cdac_layout.png

   CDAC, 219.7 by 108.8 um: two mirrored 32 by 32 grids of 1.5 um cap_cmim
   units inside rings of dummies, each under its own TopMetal1 sheet, with
   like bits side by side in column pairs.

.. figure:: cdac_driver_layout.png

   CDAC drivers, 56.7 by 16.2 um: one mirrored row a side, bit 9 at the axis.

.. figure:: sar_core_layout.png

   The analog core, 230.0 by 269.8 um: the sampler above the CDAC, the
   comparator, the drivers and the kit's buffers below it, joined by
   straight wires.

.. figure:: sar_control_layout.png

   Conversion control after the OpenROAD flow, 140 by 140 um.
