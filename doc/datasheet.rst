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
- a StrongARM comparator with a PMOS input pair and an SR latch;
- the conversion control ``rtl/sar_control.sv``.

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
     - -0.1 to 1.1 V. Below about -0.13 V the off switch conducts in hold
       (``make overrange``, doc/overrange.rst).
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

The effective sampling instant lies 1.2 to 2.3 ns before the fall of sample
at the sampler, because the plate lags its input through the switch and the
drivers (``effective_delay_ns`` of the model bench, from extracted block
runs). The tracking lag of a source adds to it. For the bench's tissue of
358 ohm at -10.3 deg through 100 ohm a side, the recovered phase lags the
analytic value by 0.19 to 0.28 deg (adc bench, transistors with every analog
block extracted). Both come from ``bash .ci/run`` on a clean clone of commit
7adf127.

Each top plate carries 27.1 fF at most besides the units of its bits and
dummy (row top_parasitic, ``benches/top_parasitic.sp`` on the extracted
sampler in hold, CDAC and comparator, same run): 13.3 fF of it is the
sampler's switch and the comparator's input, and the rest the array's own
wiring. It raises the codes by Cp/CT, 0.62 to 0.74 % (``gain_error_pct`` of
the model bench), which the model carries.

Results
-------

Every row of the specification and the project's own rows, with the figure
at each corner. Rows run on transistors simulate every analog block from its
extracted layout: the sampler and the CDAC from the project's own Magic
extraction (``layout/extract.py``, the CDAC with one device a bit of the same
area and perimeter as its units), the comparator and the drivers from
signoff's. Model rows run the model of ``iqsar/model.py`` with parameters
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

The model bench prints its parameters beside SNDR. These come from the same
clean-clone run as the results table (``bash .ci/run`` on commit 7adf127),
with every analog block extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - SNDR with noise and one mismatch draw of the CDAC (dB)
     - 60.34
     - 60.54
     - 59.98
   * - SNDR with every noise term off and the nominal CDAC (dB)
     - 61.04
     - 61.02
     - 60.67
   * - Quantization (mV rms)
     - 0.564
     - 0.564
     - 0.564
   * - Comparator noise, estimate from .noise (mV rms)
     - 0.217
     - 0.193
     - 0.254
   * - kT/C of both plates (mV rms)
     - 0.045
     - 0.041
     - 0.051
   * - Aperture jitter, estimate from .noise (fs rms)
     - 57
     - 110
     - 41
   * - Comparator offset with kickback (mV)
     - -0.075
     - -0.025
     - -0.075
   * - Plate capacitance, each side (pF)
     - 4.04
     - 4.38
     - 3.69
   * - Input capacitance in track, each side (pF)
     - 4.81
     - 5.15
     - 4.43
   * - Track time constant (ns) and on-resistance with the drivers (ohm)
     - 0.89, 220
     - 1.55, 355
     - 0.67, 181
   * - Effective delay from the input node to the held value (ns)
     - -1.48
     - -2.25
     - -1.19
   * - Largest pedestal over +-1 V (mV)
     - 0.94
     - 0.92
     - 0.60
   * - Largest droop over a conversion (LSB)
     - 0.011
     - 0.008
     - 0.216
   * - Hold-mode feedthrough (dB)
     - -77.2
     - -77.9
     - -76.4
   * - Gain error of the codes, Cp against CT (%)
     - 0.67
     - 0.62
     - 0.74

In the agreement bench the model gives the 16 codes of the transistors'
run exactly at tt and at slow, and within one LSB at fast (0.50 LSB rms).
The model takes its droop from holds in which the DAC runs the successive
approximation of each level, as in a conversion. In the same CI run, on
shared cores, the model bench took 70 to 90 s a corner, the 200 draws of
the linearity bench on the extracted CDAC finished within a minute, and the
agreement bench, which runs the whole converter beside its block runs, took
13.1 to 13.7 minutes a corner (wall clock, from the run folders).

Open items
----------

The sampler's own configuration (``signoff/sampler.toml``) has one open
item, its LVS. signoff's LVS stops on the kit's isolbox device, so ``make
sampler-lvs`` stands in: netgen with the kit's setup matches Magic's
extraction of the sampler's transistors and capacitors, with their
isolated-well bodies, to the schematic. It does not check the isolboxes
themselves. Every row of the converter's configuration is met.

Curves
------

The plots are drawn by ``scripts/datasheet_plots.py`` (``make datasheet``)
from the model, linearity and agreement runs of ``bash .ci/run`` on a clean
clone of commit 7adf127.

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
   units inside rings of dummies, each under its own TopMetal1 sheet.

.. figure:: cdac_driver_layout.png

   CDAC drivers, 56.7 by 16.2 um: one mirrored row a side, bit 9 at the axis.

.. figure:: sar_control_layout.png

   Conversion control after the OpenROAD flow, 140 by 140 um.
