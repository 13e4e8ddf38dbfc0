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

## Results

RESULTS_TABLE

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
