# millivolt-iq-sar

millivolt-iq-sar is a 10-bit, 40 kS/s differential SAR ADC in IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 70 C) that samples a 250 kHz bioimpedance carrier directly, with no mixer in front. It samples every T = 25 us, so the carrier advances 6.25 cycles, or 90 degrees, from one sample to the next. Conversion n then holds p, -q, -p, q in turn, and one sampler and one converter return both I and Q with the same gain and the same delay. The subharmonic sampling argument follows G. Avitabile, A. Cidronali and G. Manes, "S-band digital downconverter for radar applications based on a GaAs MMIC fast sample-and-hold", IEE Proceedings: Circuits, Devices and Systems, vol. 143, 1996, section 2.

```
            tissue model (bench)                        vref 1.0 V (bench)
  I_exc ->  [Re || (Ri + Cm)]  -100R-+                         |
                   +-----------------|----- sar_core, drawn and extracted as one ---+
                   |                 | vinp     +---------------------+              |
                   |      +----------v-+  topp  |   cdac_driver       |              |
                   |      |  sampler   |------->|   30 inverters      |              |
                   |      | bootstrap  |  topn  |   on vref           |              |
                   |      | NMOS x2    |------->+---------^-----------+              |
                   |      +-----^------+    |          bp/bn[9:0]                    |
                   |            | sample    v              |                         |
                   |     14 x sg13g2_buf_1  comparator     cdac 2 x (512..1 + 1) Cu  |
                   |            ^           StrongARM      top plates = topp, topn   |
                   +------------|----------------------------------------------------+
  clk 640 kHz (bench) ---> sar_control (RTL): drives sample, comp_clk and dac[9:0], reads comp_p, comp_n
                           code[9:0], valid, phase[1:0] ---> iqsar reformatter (Python)
```

The four analog blocks and the kit's buffers that face the logic form `sar_core`, which is drawn as one block (`layout/sar_core.py`). Every bench that holds the whole core (adc, power, droop, agreement and the model's sampler runs) simulates the flat extraction of that drawn core, wires between the blocks included. The block benches (feedthrough, thd, the model's other block runs and each block's own configuration) simulate each block's own extraction.

## Interface

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | Differential input, 0 to 1.0 V each around 0.5 V, full scale +-1.0 V differential (1 LSB = 1.953 mV) |
| vref | supply | 1.0 V reference for the CDAC drivers |
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 640 kHz, 16 cycles a conversion, so 40 kS/s |
| rst_n | in | Active low. Reset is the hold state, in which the boot capacitors charge |
| code[9:0] | out | Offset binary, D = 512 + vd/LSB |
| valid | out | High for one clock cycle when code and phase are loaded |
| phase[1:0] | out | Conversion index mod 4, which selects p, -q, -p or q in the reformatter |

The input is sampled on the falling clk edge of cycle 4, which is also the phase reference of the reformatter. The comparator decides while clk is high in cycles 5 to 14, and the code is loaded in cycle 15. The Python package `iqsar` turns each group of four codes into p and q, removes the offset over the sign pairs and returns the magnitude and phase against the excitation current.

## Results

Every row of the specification, with its figure at each corner, from `bash .ci/run` on a clean clone of commit 4fac9f1 in a `mktemp -d` folder with shared/ beside it and an empty HOME (28 minutes on 8 cores). `signoff run signoff/millivolt_iq_sar.toml` gave SIGNOFF PASS, and so did the configurations of the comparator, the CDAC and its drivers; the sampler's and the core's gave SIGNOFF OPEN on their one 'tool:' LVS row each (`signoff/pending`). The rows marked "assembled core" simulate the flat extraction of the drawn core (`layout/extract.py sar_core`), which holds every analog block, the kit's buffers and the wires between them, with the RTL in d_cosim (the power bench runs the Yosys-mapped logic on transistors instead). The rows marked "extracted" simulate each block's own extraction. The model rows run `iqsar/model.py` with parameters from block simulations at the same corner (the sampler's on the assembled core). doc/datasheet.rst has the same table with every own row, the model's parameters, the lag budget and the main curves.

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Magnitude error, tissue 358 ohm at -10.3 deg, 16 conversions | 2 % | 0.53 % | 0.53 % | 0.56 % | assembled core | adc |
| Phase error, same run | 1 deg | 0.27 deg | 0.27 deg | 0.19 deg | assembled core | adc |
| Magnitude error, mismatch samples 1 to 3 at tt | 2 % | 0.53, 0.42, 0.42 % | | | assembled core | adc |
| Phase error, same samples | 1 deg | 0.27, 0.18, 0.18 deg | | | assembled core | adc |
| Total supply and reference power at 40 kS/s, conversions 1 to 4 | 10 uW | 1.31 uW | | | assembled core, mapped logic | power |
| Hold-mode feedthrough, full-scale 250 kHz | -60 dB | -77.2 dB | -77.1 dB | -77.2 dB | extracted | feedthrough |
| THD, full-scale 31/128 MHz held at 1 MS/s | -64 dBc | | -89.9 dBc | | extracted | thd |
| Droop over one conversion, full-scale DC (stretch) | 0.5 LSB | | | 0.15 LSB | assembled core | droop |
| SNDR, -1 dBFS at 250.51 kHz | at least 54 dB | 60.1 dB | 60.1 dB | 59.7 dB | model | model |
| DNL, 3 sigma of 200 cap_cmim draws | 0.7 LSB | 0.37 LSB | | | model, extracted CDAC | linearity |
| INL, same draws | 1 LSB | 0.25 LSB | | | model, extracted CDAC | linearity |
| Model against transistor codes, rms over 16 conversions | 1.5 LSB | 0 | 0 | 0.50 LSB | model and assembled core | agreement |
| Failed checks of the logic bench | 0 | 0 (no corner) | | | RTL in Icarus | logic |
| Output bits unknown after reset | 0 | 0 (no corner) | | | RTL in Icarus | logic |
| Setup slack, slow and fast libraries, 5 % derate | 0 ns | | 9.41 ns | 9.73 ns | routed layout | flow |
| Hold slack, same | 0 ns | | 0.30 ns | 0.13 ns | routed layout | flow |
| Violations after detailed routing | 0 | 0 (no corner) | | | routed layout | flow |
| Comparator evaluations left undecided, every transient above | 0 | 0 | 0 | 0 | assembled core, extracted | adc, droop, power, model, agreement |
| Top-plate parasitic, each side, wires between blocks included | 30 fF | 27.5 fF | 29.6 fF | 25.4 fF | assembled core | top_parasitic |
| Largest voltage across a sampler device, full-scale DC | 1.65 V | 1.44 V | 1.48 V | 1.55 V | assembled core | droop |
| Largest held THD sample off its input at its sampling edge | 4 LSB | | 1.86 LSB | | extracted | thd |
| Delay of the held value behind the input node | 2.5 ns | 1.37 ns | 2.13 ns | 1.15 ns | model, sampler runs on the assembled core | model |
| DNL with every edge unit of the array 0.5 % small, 3 sigma of 200 draws | 0.7 LSB | 0.38 LSB | | | model, extracted CDAC | linearity |
| INL, same draws | 1 LSB | 0.26 LSB | | | model, extracted CDAC | linearity |
| Top-plate parasitic of the drawn core alone (`signoff/sar_core.toml`) | 30 fF | 27.5 fF | 29.6 fF | 25.4 fF | assembled core | top_parasitic |
| Largest bit-weight error of the drawn CDAC (`signoff/cdac.toml`) | 0.05 LSB | 0.014 LSB | 0.013 LSB | 0.015 LSB | extracted | cdac |
| Coupling between the bottom plates of different bits, each side (`signoff/cdac.toml`) | 600 fF | 560.5 fF | 560.5 fF | 560.5 fF | extracted | cdac_coupling |
| MSB settling within 0.5 LSB (`signoff/cdac_driver.toml`) | 781 ns | 3.7 ns | 6.0 ns | 2.6 ns | extracted | cdac_driver |

The last eleven rows are the project's own. The top-plate parasitic is everything on a plate but the units of its bits and dummy, with the sampler in hold and the comparator's clock low: about 13.6 fF of the array's own wiring at typical (`benches/cdac.sp` in `signoff/cdac.toml`), about 5.0 fF of wires between the blocks (a hand extraction of the wires alone at b77de85), and the rest the sampler's switch and the comparator's input. The project's extractions scale their wiring with the kit's cap corner, so it moves with the corner. It raises the codes by Cp/CT, 0.68 to 0.70 %, which the model carries (`gain_error_pct` of the model bench). The coupling row is the same at every corner because signoff's extraction of the CDAC writes its wiring as plain capacitors.

Each bench runs alone with `signoff sim signoff/millivolt_iq_sar.toml BENCH --corner X`. The planted faults are caught in the same runs: the crossed input pair of the comparator and the short gate strap of its layout (`signoff/comparator.toml`), one bit-3 unit of each CDAC array wired to the bit-2 track (`tests/faults/bit3_unit_on_bit2.patch`, caught by LVS in `signoff/cdac.toml`), the lines of bits 3 and 2 exchanged between the drivers and the CDAC in the drawn core (`tests/faults/core_bits_swapped.patch`, caught by `make sar_core-lvs` in `signoff/sar_core.toml`), the dummy unit of each CDAC array wired to the LSB's channel in the schematic and the layout alike (`tests/faults/dummy_on_lsb.patch`, caught by the dnl row), bit 9's drivers cut to a tenth of their width in the schematic and the layout alike (`tests/faults/driver_bit9_tenth.patch`, caught by the effective_delay row, while signoff/cdac_driver.toml still passes on it) and the hold register on the rising clock edge (`tests/faults/hold_rising_edge.patch`, caught by the logic bench), besides the reformatter's swapped streams and flipped sign.

The adc bench also prints the boot capacitor voltage at the first sampling edge (`boot_v`), the largest voltage across any two terminals of a sampler device (`sampler_vmax`, row sampler_vmax_tissue), the lowest input within 20 ns after any sampling edge (`vin_min_mv`) and the signed errors, where a lag shows as a negative phase error. In the same CI run `boot_v` is 1.00, 0.91 and 1.03 V at tt, slow and fast, `sampler_vmax` 1.44, 1.34 and 1.55 V, `vin_min_mv` 132, 136 and 129 mV, and the signed phase error -0.27, -0.27 and -0.19 deg. The analog supply and reference power with the logic in d_cosim (`analog_uw`, conversions 1 and 2) is 0.62, 0.64 and 0.72 uW, against 0.76, 0.75 and 0.89 uW in release 4, when bit 9 stood beside every other column of the array and the bottom plates of different bits were coupled by 1.12 pF a side (464 fF of it between bits 8 and 9, neighbours 512 times). In the power bench vref draws 0.34 uW at tt, against 0.43 uW then, and the logic 0.79 uW.

Every bench that holds the comparator puts breakpoints through each evaluation (`benches/evaluation_guard.spice`), because ngspice's gear integration otherwise damps the latch's regeneration and leaves it balanced (doc/design_notes.rst). `make sweep` ran the adc bench over mismatch samples 1 to 10 at tt and at slow and over five other tissues and excitation phases, at commit 5f1ec79 on the assembled core. Every run finished with no undecided evaluation and met the iq rows, with magnitude errors of 0.37 to 0.53 % over the mismatch samples and 0.31 to 0.74 % over the tissues (doc/sweeps.rst). `make crossings` ran each block's shortest bench at six crossings of the ranges, the droop bench on the assembled core and the others on each block's extraction, at commit 7e728aa, where every row was met (doc/crossings.rst). `make overrange` at the same commit gave the same codes as before (doc/overrange.rst). A first run of the crossings with a 3 um comparator pair found the held plates drooping by 0.67 and 0.81 LSB at ss and 0 C, which the 5 um pair removed (doc/design_notes.rst).

Each whole-converter run is one ngspice thread, so its CPU time is at most its wall clock: in the CI run, with the cores shared, the six adc runs took 5.6 to 5.9 minutes each against a budget of 12, the agreement bench 5.2 to 5.3 minutes a corner (its adc run beside its block runs) and the model bench 60 to 64 s a corner. The power bench took 20.0 minutes and started with the first runs, so it set the run's length. The block configurations ran one after another beside the converter's on two of the cores (`make signoff`). These times are taken from the run folders, not timed tests.

### Comparator parameters for the model

The model takes the comparator's offset and noise from two block decks, `benches/model/comparator_offset.sp` and `benches/model/comparator_noise.sp`. `iqsar.comparator.characterise(header, netlist, folder)` runs both on the sign-off header and netlist of a corner and returns the figures, after checking that each is printed once, finite and in range. `python3 -m iqsar.comparator` does the same as a command bench under signoff (cells sampler, cdac, cdac_driver, comparator and sg13g2_buf_1). The figures below come from `signoff sim CONFIG characterise --corner tt,slow,fast` at commit 5fdc5e5, where CONFIG was a scratch configuration with the library and cells of `signoff/millivolt_iq_sar.toml` and that one command bench. The comparator (5 um pair), the CDAC and the drivers are extracted from their layouts. The three corners took 24 s of wall clock together on three cores.

| Figure | tt | slow | fast |
|---|---|---|---|
| Input-referred offset, 50 uV step | -76 uV | -26 uV | -76 uV |
| Input-referred noise, estimate from .noise | 0.254 mV | 0.223 mV | 0.298 mV |
| Integration time | 3.71 ns | 9.74 ns | 2.14 ns |
| Thermal check, 2 (4 k T / gm) over the same bandwidth | 0.171 mV | 0.144 mV | 0.208 mV |
| Transconductance of one half of the pair | 153 uS | 75 uS | 206 uS |
| Undecided evaluations | 0 | 0 | 0 |

The offset deck holds the CDAC in its sample state with the bottom plates tied to vref and vss, without the sampler. A transmission gate sets the plates while the clock is low and lets them float from 100 ns before each rising edge, so every decision takes the comparator's own kickback. The clock runs at 640 kHz through a sg13g2_buf_1, and each output drives one. A coarse staircase of evaluations across +-3 mV and a fine one at 50 uV find the input at which comp_p turns high, and the offset is the plate difference there, positive when comp_p needs inp above inn. The deck stops with an error, and prints no offset, unless each staircase turns exactly once from low to high. On the 8 um pair of earlier releases, a hand run of the tt deck with 1 mV in series with inp gave -1.076 mV, and one with 5 mV stopped with no figure.

The noise deck takes the integration time from one evaluation at 1 mV, from the rising clock at the comparator until the common mode of lp and ln reaches 0.1 V, where regeneration begins. A second comparator with its clock held high and xp, xn, lp and ln held at their mid-integration levels through 1 GH inductors gives the input-referred density at xp and xn, which is integrated from seven decades below 1/(2 t_int) (5 to 25 Hz, under the 39 Hz that 1024 conversions resolve) up to it. The estimate is compared with 2 (4 k T / gm) of the pair over the same bandwidth, with gm taken from the pair's currents over a 1 mV input step. It lies 1.44 to 1.55 times above at every corner (1.35 to 1.43 times with the 8 um pair of earlier releases, where flicker noise below a few MHz made up most of the rest at tt). `characterise` fails when this ratio leaves 0.7 to 3.

### Layouts

Every analog block is drawn by a short KLayout script in `layout/` from the kit's PCells, and each is signed off as its own block by `signoff run signoff/BLOCK.toml` (comparator, sampler, cdac and cdac_driver). The analog core is drawn as one more block from their layouts (`layout/sar_core.py`, `signoff/sar_core.toml`). `layout/cells.toml` gives the whole converter's configuration and the crossings the layout of every block and the netlist that they simulate in its place. `make picture` draws the layout pictures in doc/.

The comparator's input pair is split into four two-finger devices of 2.5 um in an A B B A row between two dummies, and every other p-side net is wired as the mirror image of its n-side twin. The pair is 5 um (it was 8 um until the core was drawn), so each plate sees about 4.1 fF of its gate in reset, and the input tracks stand 1.5 um apart with no shield between them. Narrower pairs met the core's top-plate budget with more margin but let the held plates droop at slow (doc/design_notes.rst). The kit's DRC deck finds no error, LVS matches 28 devices and 7 ports, and the block is 26.6 by 44.7 um. Its own row counts wrong, late and undecided decisions for 1 mV (0.5 LSB) and full-scale inputs at input common modes of 0.3, 0.5 and 0.7 V, on the extracted layout with the extracted CDAC on its inputs, and is met at tt, slow and fast (delay at 1 mV 14.8, 359.0 and 6.0 ns in the CI run above, against a decision late after about 776 ns).

The sampler's two switch paths are mirrored about the axis on which the shared hold-bias circuit sits, each with its boot capacitor beside it, and the isolated wells are the kit's isolbox. The kit's DRC deck finds no error and the block is 100.8 by 81.4 um. signoff's LVS refuses the isolbox device, so `make sampler-lvs` stands in for it (netgen with the kit's setup on Magic's extraction, 46 devices and 25 nets), and the project's own extraction (`layout/extract.py sampler`) is simulated. Its row, the feedthrough of the sampler loaded by the CDAC's extraction, gives -77.2, -77.1 and -77.2 dB at tt, slow and fast on that extraction (CI run above).

The CDAC has two mirrored 32 by 32 grids of 1.5 um cap_cmim units at a 2.94 um pitch, P on the left, each inside a ring of dummy units tied to vss 8 um out. Like bits stand side by side in column pairs, mirrored about the centre: from the centre outwards the pairs hold the low bits (the centre pair, with bits 5 to 0 and the dummy along its rows), then runs of bits 8, 9, 7, 6, 8 and 9, and a mixed outermost pair (some pairs finish their column with a few units of the next bit). Every bit holds close to its share of the 124 edge units of a grid (bits 9, 8, 7 and 6 hold 64, 32, 16 and 8), so an etch error of the edge units moves the gain rather than the steps, and the script checks each bit's 2^i units and its edge share and writes the table of edge units that the linearity bench reads. Each side's top plates join in one TopMetal1 sheet. Every column carries a Metal4 track for each bit that it holds, under the plates, down to Metal3 buses below the grid and Metal2 outputs at its bottom edge in bit order. Each unit owns a Metal3 shield under the slot below it and the slot on its outer side, tied to its own track, so the sheet sees its bits and not the substrate through the slots, and no shield reaches under a neighbour's plate. The ring leaves gaps where the core's top-plate wires cross it. The block is 219.7 by 108.8 um. Its rows, on the extracted nominal array, give a largest bit-weight error of 0.014, 0.013 and 0.015 LSB at tt, slow and fast (limit 0.05 LSB, 0.18 fF) and 560.5 fF a side between the bottom plates of different bits (limit 600 fF, 1124.5 fF on the array of release 4 in a hand run at 8c5da1d, where bit 9 stood beside every other column). The largest pair is bits 8 and 9, 164 fF, which now meet only where their runs touch. The array's own top-plate wiring is 13.6 fF a side (`benches/cdac.sp`, CI run above). The converter's benches that hold a block alone simulate `layout/extract.py cdac`, which merges each bit's units into one cap_cmim of the same area and perimeter (the same capacitance and the same mismatch spread) and keeps every wiring capacitance, because the kit's cap_cmim adds a node a unit. The planted layout fault `tests/faults/bit3_unit_on_bit2.patch` moves one bit-3 unit of each centre column onto the bit-2 track, and LVS catches it.

The drivers are two mirrored rows of 56.7 by 16.2 um in all, bit 9 at the axis and bit 0 outside as the CDAC's outputs leave, with vref and vss rails and the complement inverters under the N row on their own vdd rail. LVS matches 93 devices. Its row, the MSB's settling within 0.5 LSB with the CDAC's extraction as its load, gives 3.7, 6.0 and 2.6 ns at tt, slow and fast against half a clock (781 ns, CI run above).

The core places the CDAC at the centre, the sampler above it turned so that its switches face the array, the comparator just below it on the axis, then the bottom-plate channel, the drivers and two rows of the kit's buffers. Each top plate leaves its sheet on TopMetal2, crosses the ring through a gap and turns down to 0.2 um Metal5 at the array's edge, 8.7 um and 32.1 um to the sampler and 7.7 um and 9.9 um to the comparator, mirrored about the axis. The twenty bottom-plate lines run straight down from the CDAC to a Metal3 channel and the drivers in bit order. The script reads every pin from its block's labels, moves the blocks' inner labels into the top cell under their instance names (`xsampler_xp_boot`), and fails when a block, a pin or a crossing is missing. The core is 230.0 by 269.8 um with zero DRC errors. signoff's LVS of the core refuses the sampler's isolbox as for the sampler, so `make sar_core-lvs` stands in (netgen with the kit's setup on the core's own extraction against the schematics of the core, its four blocks and the kit's buffer, 212 devices and 107 nets). `layout/extract.py sar_core` writes the flat netlist that the converter simulates: Magic's extraction with the array's units merged a bit at a time, the sampler's isolboxes added, and every wiring capacitor scaled by the kit's cap corner. The core's own row, the top-plate parasitic of the assembled core with the wires between the blocks, gives 27.5, 29.6 and 25.4 fF a side at tt, slow and fast (limit 30 fF). The planted layout fault `tests/faults/core_bits_swapped.patch` exchanges the lines of bits 3 and 2 between the drivers and the CDAC, and `make sar_core-lvs` catches it.

### Logic

The conversion control is simulated in Icarus by `scripts/logic.sh`, which signoff runs as the logic bench, with no corner. Two testbenches in `benches/logic/` are compiled with the RTL in the run folder.

`sar_control_tb.sv` surrounds the RTL with an ideal track-and-hold, CDAC and comparator. The comparator decides on the dac word that the RTL drives and keeps the bit when vd >= (D - 512) LSB, ties included, so the ideal code is 512 + floor(vd/LSB), clipped to 0 and 1023. The inputs cover both edges of every code, mid-scale, both ends, over-range and random values, and 52 conversions in which one evaluation ends with comp_p and comp_n both low or both high, which must not keep its bit. Every conversion is checked for its code, the phase (0, 1, 2, 3 from conversion 0 after reset), one valid pulse of one cycle with code and phase held, the trial word at each evaluation, the sampling edge on a falling clk edge 16 cycles apart, at least half a cycle from the sampling edge to the first rising comp_clk edge (design review DR3), and a DAC in the sample state for the whole track. Reset is asserted twice with the clock running, the second time while comp_clk is high, and the outputs must hold the hold state of design review DR2 throughout.

`reset_test.sv` starts with every register and rst_n unknown, asserts reset after three clock cycles, and counts the output bits that are x or z from the fourth reset cycle to release, at release, and over the 24 cycles after it, with comparator outputs that stay unknown until the first evaluation.

| Figure | Limit | RTL in Icarus |
|---|---|---|
| Failed checks of the logic bench, out of 83,377 over 2,379 conversions | 0 | 0 |
| Output bits unknown in and after reset | 0 | 0 |

Both come from `signoff sim signoff/millivolt_iq_sar.toml logic --corner tt` (about 2 CPU seconds). The planted fault `tests/faults/hold_rising_edge.patch` clocks the hold register on the rising edge, so sample falls together with the first rising comp_clk edge. The logic bench then reports 7,140 failed checks (the gap, the sampling edge and the track length in every conversion), while the reset test still gives 0.

### Conversion control

`rtl/sar_control.sv` goes through the kit's stock OpenROAD flow on ihp-sg13g2 (`flow/run.sh`, also `make flow`): synthesis with read_slang, floorplan, placement, clock tree and routing, with timing repaired at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries of sg13g2_stdcell. The routed layout is then timed with its extracted parasitics in one OpenROAD session for each library, with 5 % derates, against `flow/constraint.sdc`. The constraints take the comparator's decision as 251 ns after comp_clk rises at the port, leave a quarter period outside the block at every output, and load each output with 10 fF. The platform has one set of extraction rules, so both libraries see the same parasitics.

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| Worst setup slack | 0 ns | 9.41 ns | 9.73 ns |
| Worst hold slack | 0 ns | 0.30 ns | 0.13 ns |
| Violations after detailed routing | 0 | 0 | |

The figures come from `signoff sim signoff/millivolt_iq_sar.toml flow --corner tt`, on the routed and extracted layout. The setup figure is the 10 ns bound on the asynchronous rst_n. The tightest clocked path, from a dac register to its port, has 388 ns of setup slack at slow. The worst hold path is the reset synchronizer, and the comp_clk gate's enable changes 0.43 ns (slow) and 0.18 ns (fast) after clk has fallen at the gate. The block has 206 cells, 34 of them registers, in a 140 by 140 um die with a 100 um core. A run takes about 3 CPU minutes on two cores. `make flow-picture` copies the flow's picture of the routed layout to doc/sar_control_layout.png.

## Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng`), Icarus Verilog, Yosys, KLayout's Python module (in `$PYTHON_EXE` or python3), Magic, Netgen, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.11 with pip, and the sign-off tool `signoff`. `signoff` is the project's sign-off and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the whole converter at the typical corner, prints the recovered magnitude and phase:

    make && signoff sim signoff/millivolt_iq_sar.toml adc --corner tt --samples 0

The conversion control alone through the OpenROAD flow (needs OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`; the run goes to build/flow):

    make flow

The datasheet's results table and plots, from a whole `signoff run` (RUN names that run in words), and the over-range records of doc/overrange.rst:

    make datasheet RUN="..."
    make overrange

The tests (pytest, the netgen checks of the sampler and of the core, then `signoff run` on every configuration in `signoff/`, failing on `SIGNOFF FAIL`):

    bash .ci/run

`.ci/run` installs the Python package with its test extra and then calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One hand-written subcircuit a block: `sampler`, `cdac`, `cdac_driver`, `comparator`, and `sar_core`, which connects them with the kit buffers that face the logic and is drawn as one block |
| `rtl/sar_control.sv` | Conversion control |
| `benches/` | ngspice decks run by `signoff`, the d_cosim wrapper of the RTL, and the block decks of the model (`benches/model/`) |
| `benches/logic/`, `scripts/logic.sh` | Icarus testbench and reset test of the RTL, and the command that runs both |
| `scripts/map_logic.tcl` | Yosys mapping of the RTL to sg13g2 cells for the power bench |
| `layout/` | KLayout script of each drawn block and of the assembled core (`sar_core.py`; `make` writes build/gds/), their shared drawing helpers (`kit.py`), the Magic extraction that the converter simulates for the sampler, the CDAC and the core (`extract.py`), the netlists of the core's netgen check (`lvs_netlists.py`), the layout and netlist of every block for the converter's configurations (`cells.toml`) and the layout pictures (`png.py`) |
| `flow/` | OpenROAD flow of the conversion control: configuration, constraints, run and timing scripts |
| `scripts/sweep_table.py`, `scripts/overrange_table.py`, `scripts/crossings_table.py`, `crossings/` | Records of `make sweep`, `make overrange` and `make crossings`, outside CI, and the crossings' configuration |
| `scripts/datasheet_plots.py`, `scripts/datasheet_table.py`, `scripts/datasheet_model.py` | Generators of the datasheet's plots, results table, model parameters and lag budget (`make datasheet`) |
| `iqsar/` | I/Q reformatter, spectrum measurements, the benches' post-processing, the error and noise model (`model.py`), its block runs (`blocks.py`, `characterise.py`, `comparator.py`) and the model, linearity and agreement commands (`command.py`) |
| `signoff/` | Sign-off configurations of the converter and of each drawn block, the locked limits and the list of open items |
| `doc/` | Datasheet, design review, design notes, sweeps, crossings, over-range records, and the plots and layout pictures |
