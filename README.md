# millivolt-iq-sar

millivolt-iq-sar is a 10-bit, 40 kS/s differential SAR ADC in IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 70 C) that samples a 250 kHz bioimpedance carrier directly, with no mixer in front. It samples every T = 25 us, so the carrier advances 6.25 cycles, or 90 degrees, from one sample to the next. Conversion n then holds p, -q, -p, q in turn, and one sampler and one converter return both I and Q with the same gain and the same delay. The subharmonic sampling argument follows G. Avitabile, A. Cidronali and G. Manes, "S-band digital downconverter for radar applications based on a GaAs MMIC fast sample-and-hold", IEE Proceedings: Circuits, Devices and Systems, vol. 143, 1996, section 2.

```
            tissue model (bench)                      vref 1.0 V (bench)
  I_exc ->  [Re || (Ri + Cm)]  -100R-+                       |
                                     | vinp     +---------------------+
                          +----------v-+  topp  |   cdac_driver       |
                          |  sampler   |------->|   30 inverters      |
                          | bootstrap  |  topn  |   on vref           |
                          | NMOS x2    |------->+---------^-----------+
                          +-----^------+    |          bp/bn[9:0]
                                | sample    v              |
  clk 640 kHz (bench) ---> sar_control <-- comparator     cdac 2 x (512..1 + 1) Cu
                          (RTL)   comp_clk  StrongARM     top plates = topp, topn
                          code[9:0], valid, phase[1:0] ---> iqsar reformatter (Python)
```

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

Every figure in the table below comes from the schematic: the hand-written transistor netlists with estimated wire loads, the RTL in d_cosim (the power bench runs the Yosys-mapped logic on transistors instead). These runs were made before the comparator was drawn, and the model does not exist yet. The whole converter now simulates the extracted comparator (see below). Each row was made by `signoff sim signoff/millivolt_iq_sar.toml BENCH`, which runs the bench at the row's corners (the droop figure at tt with `--corner tt`), and is checked again by `signoff run` in CI.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Magnitude error, tissue 358 ohm at -10.3 deg, 16 conversions | 2 % | 0.26 % | 0.03 % | 0.33 % | adc |
| Phase error, same run | 1 deg | 0.24 deg | 0.37 deg | 0.24 deg | adc |
| Magnitude error, fixed-seed mismatch samples 1 and 3 at tt (sample 2 does not finish, open) | 2 % | 0.29, 0.42 % | | | adc |
| Phase error, same samples | 1 deg | 0.16, 0.18 deg | | | adc |
| Hold-mode feedthrough, full-scale 250 kHz | -60 dB | -104.6 dB | -148.2 dB | -71.8 dB | feedthrough |
| THD, full-scale 31/128 MHz held at 1 MS/s | -64 dBc | | -101.0 dBc | | thd |
| Droop over one conversion, full-scale DC (stretch) | 0.5 LSB | 0.14 LSB | | 7.1 LSB, missed | droop |
| Total supply and reference power at 40 kS/s, conversions 1 to 4 (hand run of the bench, open) | 10 uW | 1.10 uW | | | power (total_uw) |
| Its parts: vdd, vref and the mapped logic's own supply | | 0.11, 0.20, 0.79 uW | | | power (vdd_uw, vref_uw, logic_uw) |
| Supply and reference power without the logic (logic in d_cosim) | | 0.67 uW | | | adc (analog_uw) |

The adc bench also prints the boot capacitor voltage at the first sampling edge (`boot_v`, 1.03 V at tt, 0.95 V at slow and 1.00 V at fast) and the largest voltage across any two terminals of a sampler device (`sampler_vmax`, 1.37 V at tt, 1.31 V at slow and 1.45 V at fast, against 1.65 V). Open items, among them the droop miss at fast and every part not built yet, are listed in `signoff/pending`, which CI prints.

About one whole-converter run in six stops in ngspice with "timestep too small" a few nanoseconds into a comparator decision, on a fixed step for each corner and mismatch sample. Mismatch sample 2 at tt is one of them, so the two mismatch rows are open (doc/design_notes.rst).

The power bench runs the Yosys-mapped logic on transistors and averages over the group of conversions 1 to 4. It does not fit the 40 minutes that signoff gives it: a hand run of the deck that `signoff sim signoff/millivolt_iq_sar.toml power --corner tt` writes took 46.2 CPU minutes, so the row stays open (doc/design_notes.rst). That run counted 8 of its 50 comparator evaluations as undecided, which came from reading the latch 0.5 ns late. The bench now reads it on the edge itself, which counts 0 on the saved waveforms of the same run. The converter without its logic draws 0.67 uW over conversions 1 and 2 at tt (adc bench, `analog_uw`, 1.96 uW at fast, 70 C).

The whole-converter run (420 us, 16 conversions, `signoff sim signoff/millivolt_iq_sar.toml adc --corner X --samples 0`) took 4.4 CPU minutes at tt, 4.6 at slow and 4.1 at fast on this machine, one ngspice thread each, against a budget of 8. This is a measurement, not a timed test. With the extracted comparator the runs give 0.26 % and 0.24 deg at tt, 0.26 % and 0.24 deg at slow and 0.42 % and 0.17 deg at fast, with no undecided evaluation (`analog_uw` 0.42, 0.42 and 0.53 uW). The tt run took 8.3 CPU minutes, over the budget of 8, and slow and fast 17.8 together. Before the adc bench held its step fine through each evaluation, the same run stopped with "timestep too small" at 187.9 us.

### Comparator layout

The comparator is drawn by `scripts/layout_comparator.py` from the kit's PCells and signed off as its own block by `signoff run signoff/comparator.toml`, which checks DRC and LVS and runs the comparator bench on the extracted netlist at tt, slow and fast. The input pair is split into four two-finger devices in an A B B A row between two dummies. Outside that row each p-side net is wired as the mirror image of its n-side twin, so the extracted lp and ln carry the same wiring capacitance (15.3 fF), and the two integration capacitors lie mirrored below the block. `make picture` draws doc/comparator_layout.png.

The kit's DRC deck finds no error, LVS matches 28 devices and 7 ports, and the extraction holds 101.2 fF of wiring. The block is 26.6 by 44.7 um (1188.8 um2).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wrong, late or undecided evaluations (1 mV and full-scale inputs at cm 0.3, 0.5, 0.7 V) | 0 | 0 | 0 | 0 |
| Delay at 1 mV | | 13.7 ns | 246.8 ns | 6.0 ns |
| Energy per decision | | 282 fJ | 233 fJ | 363 fJ |
| Kickback on floating plates | | 0.029 mV | 0.008 mV | 0.142 mV |

Every figure of this section comes from the extracted layout in `signoff run signoff/comparator.toml`. On the schematic the same bench gives a delay of 8.7 ns and 164 fJ at tt (`signoff sim signoff/comparator.toml comparator --corner tt --schematic`). The bench puts a breakpoint every 100 ps through the first 40 ns of each evaluation and counts the evaluations whose lp and ln are less than half the supply apart when the clock falls. It took about 3 CPU minutes a corner.

## Running it

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng`), Icarus Verilog, Yosys, Python 3.11 with pip, and the sign-off tool `signoff`. `signoff` is the project's sign-off and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the whole converter at the typical corner, prints the recovered magnitude and phase:

    make && signoff sim signoff/millivolt_iq_sar.toml adc --corner tt --samples 0

The tests (pytest, then `signoff run` on every configuration in `signoff/`, failing on `SIGNOFF FAIL`):

    bash .ci/run

`.ci/run` installs the Python package with its test extra and then calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One hand-written subcircuit a block: `sampler`, `cdac`, `cdac_driver`, `comparator`, and `sar_core`, which connects them with the kit buffers that face the logic |
| `rtl/sar_control.sv` | Conversion control |
| `benches/` | ngspice decks run by `signoff`, and the d_cosim wrapper of the RTL |
| `scripts/map_logic.tcl` | Yosys mapping of the RTL to sg13g2 cells for the power bench |
| `scripts/layout_comparator.py`, `scripts/layout_png.py` | KLayout script of the comparator layout (`make` writes build/gds/comparator.gds), and its picture |
| `iqsar/` | I/Q reformatter, spectrum measurements and the benches' post-processing |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review and design notes |
