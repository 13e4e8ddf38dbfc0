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

Every figure below comes from the schematic: the hand-written transistor netlists with estimated wire loads, the RTL in d_cosim (the power bench runs the Yosys-mapped logic on transistors instead). Nothing is drawn or extracted yet, and the model does not exist yet. Each row was made by `signoff sim signoff/millivolt_iq_sar.toml BENCH`, which runs the bench at the row's corners (the droop figure at tt with `--corner tt`), and is checked again by `signoff run` in CI.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Magnitude error, tissue 358 ohm at -10.3 deg, 16 conversions | 2 % | 0.01 % | stops at 50.4 us, open | 0.19 % | adc |
| Phase error, same run | 1 deg | 0.21 deg | stops at 50.4 us, open | 0.23 deg | adc |
| Magnitude error, fixed-seed mismatch samples 1 and 3 at tt (sample 2 does not finish, open) | 2 % | 0.15, 0.22 % | | | adc |
| Phase error, same samples | 1 deg | 0.14, 0.15 deg | | | adc |
| Hold-mode feedthrough, full-scale 250 kHz | -60 dB | -148.3 dB | -166.9 dB | -97.7 dB | feedthrough |
| THD, full-scale 31/128 MHz held at 1 MS/s | -64 dBc | | -94.4 dBc | | thd |
| Droop over one conversion, full-scale DC (stretch) | 0.5 LSB | 0.04 LSB | | 0.08 LSB | droop |
| Total supply and reference power at 40 kS/s | 10 uW | not measured, open | | | power |
| Supply and reference power without the logic (logic in d_cosim) | | 0.40 uW | | | adc (analog_uw) |

The adc bench also prints the boot capacitor voltage at the first sampling edge (`boot_v`, 1.05 V at tt and fast), the largest voltage across any two terminals of a sampler device (`sampler_vmax`, 1.42 V at tt and 1.55 V at fast, against 1.65 V), and the lowest input within 20 ns after any sampling edge (`vin_min_mv`, 127.7 mV at tt and 124.1 mV at fast). The slow run stops in ngspice during a comparator decision at 50.4 us and gives none of these. Open items, among them that stop and every part not built yet, are listed in `signoff/pending`, which CI prints.

About one whole-converter run in six stops in ngspice with "timestep too small" a few nanoseconds into a comparator decision, on a fixed step for each corner and mismatch sample. Mismatch sample 2 at tt is one of them, so the two mismatch rows are open, and so is the slow corner with the present sampler, which stops at 50.4 us (doc/design_notes.rst). With 10 ps steps forced through the first 22 ns of every decision, a hand copy of the slow run finished and gave 0.26 % and 0.24 deg, at 41.6 CPU minutes.

The power bench, which runs the Yosys-mapped logic on transistors, does not finish yet: ngspice stops at a clock edge (doc/design_notes.rst). The converter without its logic draws 0.40 uW over the same window at tt (1.25 uW at fast, 70 C), so the logic has about 9.6 uW of the budget left.

The whole-converter run (420 us, 16 conversions, `signoff sim signoff/millivolt_iq_sar.toml adc --corner X --samples 0`) took 5.7 CPU minutes at tt and at fast on this machine, one ngspice thread each, against a budget of 8. This is a measurement, not a timed test.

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
| `iqsar/` | I/Q reformatter, spectrum measurements and the benches' post-processing |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review and design notes |
