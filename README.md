# akamux

akamux is an analog monitor macro for a processor die in IHP SG13G2. An 8:1 mux of
T-switches selects one of eight internal sense points (rail taps, thermal-diode voltages,
bias nodes), and a unity-gain buffer drives it onto one ESD-protected analog pad for a tester
or an on-board ADC. The buffer is a PMOS-input folded-cascode OTA on sg13_hv with a class-AB
output and cascode Miller compensation. The macro runs from the 3.3 V IO supply (3.0 V to
3.6 V), takes its controls from 1.2 V core logic, and has a 6-bit offset trim on pins. Its
main figure is an offset of at most 2 mV after a production trim at 27 C and 3.3 V, held from
-40 C to 125 C. Every device is sized by the gm/ID method from extracted curve families.

```
 in0..in7 --[T-switch x8]--+--> ota (+)   folded cascode, PMOS input
 (each via 10k at source)  |               |  cascode Miller into NMOS fold node
                           |          outstage (class AB) --+--> pad  (20 pF + bond pad)
                           |   ota (-) <--------------------+    ggnmos, ggpmos to rails
 iref --> bias --> tail, cascodes, class-AB bias, trimdac unit
 trim[5:0] -> lshift -> trimdac (current into fold nodes)
 clk, rst_n, en, sel[2:0] -> ctrl (1.2 V logic) -> lshift -> mux, power-down
 vddio -- railclamp (rppd + cap_cmim trigger, big NMOS) -- vss
```

## Results

The figures below come from the schematic, before the core was drawn, from the CI run of
`signoff run signoff/akamux.toml` on 2026-12-25 (verdict SIGNOFF OPEN). Rows marked pending
are listed with their reasons in signoff/pending. That CI run took 1579 s (26 minutes) of
wall time on 8 cores, most of it in the offset row.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| offset_trimmed (mV) | within 2 | -1.10 to 0.01 | -0.53 to 0.14 | -1.70 to 0.12 | pending: 154 of 180 runs do not converge |
| offset_untrimmed (mV) | within 8 | -2.49 to 0.08 | -1.07 to 0.14 | -1.96 to 0.12 | pending: as offset_trimmed |
| psrr (dB) | at least 40 | 71.3 | 72.2 | 69.9 | met |
| settling (us) | at most 2 | 5.83 | 2.18 | 5.72 | pending: rising step at -40 C |
| phase_margin (deg) | at least 55 | 67.6 | 72.7 | 60.5 | met |
| pad_leakage (nA) | within 100 | -15.6 to 18.5 | -7.8 to 24.8 | -36.1 to 9.4 | met |
| supply_current (mA) | at most 0.4 | 0.115 | | | met |
| isolation (dB), stretch | at least 60 | 151.2 | 152.9 | 152.3 | met (schematic only, no wiring coupling) |
| function_typ (mV) | within 10 | -0.12 | | | met |
| function (mV) | within 10 | -0.12 | 100.3 | -1.40 | pending: rising steps at -40 C |
| startup (uA) | within 1 | -0.124 | -0.094 | -0.020 | met |
| headroom (mV), own | at least 50 | 60.2 | 71.6 | -92.0 | pending at fast |
| hbm_pad (V), own | at most 8 | 12.6 | 13.6 | 12.8 | pending |
| hbm_vddio (V), own | at most 8 | 4.10 | 4.03 | 4.53 | met |

The offset ranges are those of the mismatch samples that finished; the sigma row is not
measured for the same reason. The Verilog-A model, the logic's bench, reset test and flow
are not built yet, so their rows are pending.

## Use

`make` creates the Python environment, the ngspice start-up file and the compiled control
logic, then runs the whole-circuit channel scan at typical and prints the pad voltage of
each channel (`pad_v_0` to `pad_v_7`).

`make test` draws the core layout, runs the unit tests, extracts the gm/ID tables and checks
every netlist against the sizes derived from them, measures the layout with the project's own
rule script, then runs `signoff run signoff/akamux.toml` and `signoff run signoff/core.toml`.
CI calls it from `.ci/run`.

`signoff` is a required tool: it runs the benches at every corner and judges each figure
against signoff/akamux.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed
off. Rows not yet met, and parts not yet built, are listed in signoff/pending.

Other targets: `make gmid` (curve families into build/gmid), `make size-check`,
`make trim-sweep` (code sweep of the trim DAC into doc/trim_sweep.rst), `make ctrl-tb`,
`make ctrl-netlist` (the control logic on the kit's cells, as XSPICE gates and as Verilog),
`make ctrl-gates` (the logic's testbench on that netlist), `make ctrl-logic` (the gates with
the level shifters in ngspice), `make charge` (charge injection of a channel switch, see
doc/charge_injection.rst), `make blocks` (block decks with their own corner lines),
`make crossings` (each block's shortest bench at the crossings, doc/crossings.rst),
`make layout` (build/layout/core.gds), `make rules` and `make layout-plot`
(doc/core_layout.png).

Tools: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout's Python module under
`PYTHON_EXE` (default /opt/eda/bin/python3) for the kit's PCells, Icarus Verilog for the
logic's testbench, Yosys with its built-in slang front end, Python 3.11 or later, and
`signoff`. Python packages come from requirements.txt into build/venv.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | one subcircuit a file, and akamux.spice for the top |
| bench/ | ngspice decks; block decks with a fixed corner are run by hand |
| gmid/, sizing/ | gm/ID extraction, sizing and the per-device targets |
| layout/ | core layout script, PCell generator, own rule measure, layout plot |
| rtl/ | control logic, its testbench and the script that types it out as XSPICE gates |
| trim/ | production trim search, offset bench, trim DAC sweep |
| signoff/ | configurations, the locked limits copy, pending list |
| tests/ | pytest, tests/cases/, tests/faults/ |
| doc/ | design review, failure notes, core layout, trim sweep |
