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

The figures below come from the CI run of `.ci/run` on a clean clone of commit 210e414 on
2026-12-26 (`make test`, which runs `signoff run signoff/akamux.toml`, 8 cores). The rows
marked "extracted core" simulate the drawn core (ota with the pair's filtered well, outstage
and trim DAC) from its extracted netlist with the other blocks as schematics; every other row
simulates the schematics or, for the logic rows, the control logic itself. That run ended in
SIGNOFF PASS: every row below was met and each of the three planted faults of the macro was
caught (the dead-time slip by logic_bench with 13 failures, the half-size Miller capacitor by
phase_margin at 31.6 deg to 44.3 deg, the Miller capacitance returned to the PMOS cascode by
psrr at 30.6 dB to 35.4 dB). `make test` took 3388 s of wall time (56.5 minutes, 3131 s of it
in the specification rows and 81 s in the faults) and 345 CPU-minutes, with two other
simulation jobs running on the same machine, against the 30 minutes aimed at.
`signoff run signoff/core.toml` passes (SIGNOFF PASS: DRC, LVS, extraction, the core step row
and the layout fault). In the offset row, 26 of the 180 runs repeated a stopped transient
with smaller steps (10 searches and 23 measurements, one search and three measurements
twice); no drift run did. Every run finished. The differential sense mode is not built and
stays in signoff/pending; no row of the specification judges it.

| Row | Limit | typ | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| offset_trimmed (mV) | within 2 | -0.24 to 0.19 | -0.19 to 0.30 | -0.37 to 0.06 | extracted core | met, 180 of 180 runs |
| offset_untrimmed (mV) | within 8 | -2.35 to 1.60 | -2.28 to 1.68 | -2.50 to 1.47 | extracted core | met; the range of the 30 samples, not a bound |
| offset_sigma (mV), own | at most 0.9 | 0.85 to 0.89 | | | extracted core | met by these 30 samples; an estimate with a 95 % interval of 0.7 to 1.2 |
| offset_drift (mV), own | within 0.3 | -0.007 to 0.018 | -0.010 to 0.021 | -0.009 to 0.037 | extracted core, no mismatch | met |
| psrr (dB) | at least 40 | 70.6 to 71.0 | 71.3 to 72.6 | 63.6 to 65.1 | extracted core | met |
| psrr_mux (dB), own | at least 60 | 71.6 to 72.6 | 76.0 to 76.4 | 63.6 to 65.2 | extracted core through mux8 | met |
| psrr_1mhz (dB), own | at least 50 | 51.0 to 52.8 | 50.7 to 52.9 | 50.8 to 52.0 | extracted core through mux8 | met, with the vbp line's wiring estimated to vddio |
| well_drop (mV), own | at most 20 | 0.08 to 7.39 | 0.08 to 7.84 | 0.07 to 6.46 | extracted core | met |
| well_corner (kHz), own | at most 10 | 3.05 to 4.50 | 2.24 to 3.29 | 4.48 to 6.64 | extracted core | met |
| settling (us) | at most 2 | 0.54 to 0.59 | 0.57 to 0.61 | 0.50 to 0.55 | extracted core | met |
| phase_margin (deg) | at least 55 | 65.6 to 67.5 | 68.7 to 70.6 | 61.9 to 63.6 | extracted core | met |
| pad_leakage (nA) | within 100 | -7.4 to -3.5 | -3.7 to -2.2 | -17.4 to -6.1 | extracted core | met |
| supply_current (mA) | at most 0.4 | 0.126 | | | extracted core | met |
| isolation (dB), stretch | at least 60 | 63.5 | 63.5 | 63.4 | extracted core | met, with a 2.1 fF line-coupling estimate |
| function_typ (mV) | within 10 | -0.28 | | | extracted core | met |
| function (mV) | within 10 | -0.28 | -0.19 | -0.43 | extracted core | met |
| startup (uA) | within 1 | -0.134 to 0.005 | -0.148 to 0.006 | -0.019 to 0.001 | extracted core | met |
| core_step (us), own | at most 2 | 0.39 to 0.44 | 0.41 to 0.43 | 0.36 to 0.41 | extracted core | met |
| headroom (mV), own | at least 50 | 63.8 to 63.9 | 62.0 to 62.1 | 52.7 to 62.2 | schematic | met |
| hbm_pad (V), own | at most 8 | 5.96 | 6.07 | 6.24 | schematic | met |
| hbm_vddio (V), own | at most 8 | 4.10 | 4.03 | 4.53 | schematic | met |
| clamp_ramp (uA), own | at most 10 | 2.62 | 3.15 | 2.57 | schematic | met |
| model_settling (%) | within 15 | 5.32 | 4.36 | 5.76 | model against the extracted core | met |
| logic_bench (failures) | 0 | 0 | | | logic RTL in Verilator around the model | met |
| logic_reset (unknown outputs) | 0 | 0 | | | RTL and synthesised netlist in Icarus | met |
| flow_violations | 0 | 0 | | | ctrl after the stock OpenROAD flow | met |
| slack_slow (ns) | at least 0 | 0.318 | | | slow library, 5 % derate | met |
| slack_fast (ns) | at least 0 | 0.077 | | | fast library, 5 % derate | met |

The isolation row rests on an estimated coupling of 2.1 fF between neighbouring input lines
until mux8 is drawn. The iso bench prints beside it the off-channel figure at the mux output
(isolation_muxout_db) and relative to the on-channel response (isolation_relative_db), and
the mux output alone reads below 60 dB (58.2 dB at typ), so the row is met through the
buffer's fall-off at 10 MHz. psrr_1mhz likewise rests on the top-level route, not yet drawn,
of the PMOS gate line vbp between vddio shields, which the netlist models as 100 fF of wiring
to vddio. psrr_mux and psrr_1mhz drive the whole macro through mux8 with its select lines
from the level shifters; the psrr row keeps the core alone, as the specification's row asks.

The whole-circuit rows (settling, function, startup, pad_leakage, supply_current) and the
offset rows take the core from its extraction through the core cell; the mux, bias, level
shifters, core-supply detector and pad protection are schematics with estimated wire loads.
The scan (function_typ and function) runs the synthesised netlist of the control logic in
Verilator through d_cosim, and the other whole-circuit decks run the same netlist as XSPICE
gates (doc/cosim.rst). The logic rows print no corner: the logic bench runs at the model's
typical parameters and the flow times the slow and fast libraries itself. doc/datasheet.rst
gives the macro's figures from the same CI run.

## Use

`make` creates the Python environment, the ngspice start-up file and the compiled control
logic, draws the core layout and compiles the model, then runs the whole-circuit channel
scan at typical and prints the pad voltage of each channel (`pad_v_0` to `pad_v_7`).

`make test` draws the core layout, runs the unit tests, extracts the gm/ID tables and checks
every netlist against the sizes derived from them, measures the layout with the project's own
rule script, then runs `signoff run signoff/akamux.toml` and `signoff run signoff/core.toml`.
CI calls it from `.ci/run`.

The drawn core is simulated from its extraction with the kit's Magic rules (`make layout`
writes build/layout/core.gds, then build/layout/core_pex.spice). Those rules leave n-well
junctions out, so layout/wells.py adds an estimate for each well on a signal net (the input
pair's filtered well wellq and the class-AB wells on pgate and xout_rp), from the drawn
well's area and perimeter and the kit's zero-bias deep-n-well junction figures. The
configurations simulate that netlist as the core's extraction.

`signoff` is a required tool: it runs the benches at every corner and judges each figure
against signoff/akamux.limits.toml. Only a run whose last line is `SIGNOFF PASS` is signed
off. Rows not yet met, and parts not yet built, are listed in signoff/pending.

Other targets: `make gmid` (curve families into build/gmid), `make size-check`,
`make trim-sweep` (code sweep of the trim DAC into doc/trim_sweep.rst), `make ctrl-tb`,
`make ctrl-netlist` (the control logic on the kit's cells, as XSPICE gates and as Verilog),
`make ctrl-cosim` (that Verilog netlist flattened and built as the scan deck's `d_cosim` library),
`make ctrl-gates` (the logic's testbench on that netlist), `make ctrl-logic` (the gates with
the level shifters in ngspice), `make logic` (the logic's bench around the Verilog-A model
and its reset test, see doc/logic.rst), `make flow` (the stock OpenROAD flow of the logic into
build/flow), `make model` (the Verilog-A model of mux and buffer, compiled by OpenVAF),
`make model-settling`, `make model-psrr` and `make model-trim-scan` (records on the model in
doc/model.rst), `make model-trim` (the production trim on the model into
doc/production_trim.rst), `make charge` (charge injection of a channel switch, see
doc/charge_injection.rst), `make blocks` (block decks with their own corner lines),
`make crossings` (each block's shortest bench at the crossings, doc/crossings.rst),
`make layout` (build/layout/core.gds and the simulated extraction
build/layout/core_pex.spice), `make rules`, `make layout-plot` (doc/core_layout.png),
`make datasheet-plots` (the curves and the output noise estimate of doc/datasheet.rst, from
bench/datasheet.toml on the extracted core, and the supply-rejection curve from the psrr_mux
runs of a whole signoff run) and
`make datasheet-figures VALUES=...` (least, typical and greatest figure of each row and
corner in a run's spec/values.csv).

Tools: ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout's Python module under
`PYTHON_EXE` (default /opt/eda/bin/python3) for the kit's PCells, Icarus Verilog for the
logic's testbench, Yosys with its built-in slang front end, Verilator, g++ and OpenVAF for
the logic's bench, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and KLayout for its
flow, Python 3.11 or later, and `signoff`. Python packages come from requirements.txt into build/venv.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | one subcircuit a file, and akamux.spice for the top |
| bench/ | ngspice decks; block decks with a fixed corner are run by hand |
| gmid/, sizing/ | gm/ID extraction, sizing and the per-device targets |
| layout/ | core layout script, PCell generator, own rule measure, layout plot |
| rtl/ | control logic, its testbenches and reset test, the script that types it out as XSPICE gates, the logic bench |
| flow/ | the logic's flow script, its configuration and SDC |
| model/ | Verilog-A model of mux and buffer, its subcircuit, its bench and records |
| trim/ | production trim search, offset bench, trim DAC sweep, production trim on the model |
| signoff/ | configurations, the locked limits copy, pending list |
| tests/ | pytest, tests/cases/, tests/fixtures/, tests/faults/ |
| datasheet/ | datasheet figures from a run's values.csv, plot scripts |
| doc/ | datasheet and its plots, design review, failure notes, core layout, trim sweep |
