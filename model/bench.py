#!/usr/bin/env python3
"""Model bench: block runs in transistors set the Verilog-A parameters, then model and
transistors settle the same channel step."""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import (MeasureError, edges, fit_buffer, fit_loop, loop_figures,  # noqa: E402
                           read_table, settling, slew_rate, worst)
from trim.offset import BenchError, environment, header, spice_environment  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = ".options method=gear"
LEVELS = (0.2, 0.8, 1.4)
LOW, HIGH = 0.2, 1.4
CLOAD = 20e-12
CBONDPAD = 0.25e-12
CWIREPAD = 150e-15
# design estimates, not fitted: only gm2 / cgate sets the second pole, and rout splits a0
GM2 = 1e-3
ROUT = 100e3

# channel step: enable, then select rises and falls; a channel is off for two dead clocks
# of 50 ns before the next one turns on
ENABLE_US = 4.0
RISE_US = 8.0
FALL_US = 18.0
DEAD_US = 0.1
SOURCE_EDGE_US = 0.001
STOP_US = FALL_US + 8.2
# With steps of up to 20 ns the model's rising step at typ settled 19 ns later than with 5 ns
# or 2 ns, which agree within 1 ns in both runs. A stopped transient is repeated with smaller steps.
MAX_STEPS = ("5n", "3n", "2n")
OTHER_LEVELS = (0.6, 1.0, 0.35, 1.25, 0.8, 0.5)
# node pairs of the Miller capacitance in the extracted core and in the schematic outstage
MILLER_NODES = ({"pad", "fold2"}, {"out", "fold2"})

FAILURE = re.compile(r"\berror\b|singular|timestep too small|no convergence", re.I)


def run(name, lines, workdir):
    """Run a deck in ngspice; return its output lines, or a BenchError on any failure."""
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                          env=spice_environment())
    output = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {name}.log")
    for line in output.splitlines():
        if FAILURE.search(line) and not line.startswith("ngspice"):
            raise BenchError(f"{name}: {line.strip()}")
    return output.splitlines()


def printed(lines, name):
    """The value that the deck printed or echoed as 'name = value'."""
    for line in lines:
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", line)
        if match:
            value = float(match.group(1))
            if not math.isfinite(value):
                break
            return value
    raise BenchError(f"no figure {name} in the output")


def deck(env, title, body, control):
    lines = [title] + header(env["SIGNOFF_HEADER"])
    lines += [f".include {env['SIGNOFF_NETLIST']}", OPTIONS, ""] + body
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end"]
    return lines


def core_lines(inp="inp", inn="pad", enabled=True, load=True):
    """The drawn core with the bias and the pad protection, trim bits from .param bit0 to bit5."""
    lines = ["vsupply vddio 0 dc {vdd} ac 0",
             "* reference current, sunk with a 0.1 V compliance knee as a tester source would",
             "biref iref 0 i = 10u * tanh(v(iref) / 0.1)"]
    if enabled:
        lines += ["vpd pd 0 0", "epdb pdb 0 vddio 0 1"]
    else:
        lines += ["epd pd 0 vddio 0 1", "vpdb pdb 0 0"]
    lines.append("* trim bit lines at the shifters' levels, which follow vddio")
    lines.append(".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=1")
    for bit in range(6):
        lines.append(f"et{bit} t{bit} 0 vddio 0 {{bit{bit}}}")
        lines.append(f"etb{bit} tb{bit} 0 vddio 0 {{1 - bit{bit}}}")
    lines += [f"xcore {inp} {inn} pad vbp vcp vbn vcn pd pdb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 "
              "vddio 0 core",
              "xbias iref vbp vcp vbn vcn pd pdb vddio 0 bias",
              "xesd pad vddio 0 esd",
              "* pad wire, as in the top level",
              f"cwirepad pad 0 {CWIREPAD:g}"]
    if load:
        lines += ["* load: 20 pF and the bond pad, 0.25 pF estimated from the kit's metal figures",
                  f"cload pad 0 {CLOAD:g}", f"cbondpad pad 0 {CBONDPAD:g}"]
    return lines


def code_params(code):
    return [f"alterparam bit{bit}={(code >> bit) & 1}" for bit in range(6)]


def loop_deck(env):
    body = ["vsense sense 0 0.8", "rsense sense inp 10k"] + core_lines(inn="inn")
    body += ["* loop probes, zero DC (Tian)", "vprobe inn pad dc 0 ac 0", "iprobe 0 pad dc 0 ac 0"]
    control = ["save v(pad) v(inn) i(vprobe)",
               "alter vprobe acmag=1", "alter iprobe acmag=0", "ac dec 40 1m 1g",
               "alter vprobe acmag=0", "alter iprobe acmag=1", "ac dec 40 1m 1g",
               "let tv = -ac1.v(pad) / ac1.v(inn)",
               "let iin = -ac2.i(vprobe)",
               "let ti = (1 - iin) / iin",
               "let loopgain = (tv * ti - 1) / (tv + ti + 2)",
               "let gain_re = real(loopgain)", "let gain_im = imag(loopgain)",
               "wrdata loop.txt gain_re gain_im"]
    return deck(env, "model bench: buffer loop gain", body, control)


def input_deck(env):
    """Offset at three codes, input capacitance and supply coupling, input held by a source."""
    body = ["vsense inp 0 dc 0.8 ac 0"] + core_lines()
    control = ["save v(pad) v(iref) v(vddio) i(vsense)"]
    for name, code in (("offset_full", 63), ("offset_zero", 0), ("offset_mid", 32)):
        control += code_params(code) + ["reset", "op", f"let {name} = v(pad) - 0.8", f"print {name}"]
    control += ["let iref_v = v(vddio) - v(iref)", "print iref_v"]
    control += ["alter vsense acmag=1", "ac lin 1 100k 100k",
                "let input_c = imag(-i(vsense)) / (2 * pi * 100e3)", "print input_c",
                "alter vsense acmag=0", "alter vsupply acmag=1", "ac lin 1 100k 100k",
                "let well_c = imag(i(vsense)) / (2 * pi * 100e3)", "print well_c",
                "ac lin 1 1 1",
                "let supply_gain = real(v(pad))", "print supply_gain"]
    return deck(env, "model bench: buffer input and supply", body, control)


def slew_deck(env):
    body = [f"vsense inp 0 pwl(0 {LOW} 2u {LOW} 2.005u {HIGH} 7u {HIGH} 7.005u {LOW})"] + core_lines()
    control = ["save v(pad)", "tran 2n 12u 0 5n", "wrdata slew.txt v(pad)"]
    return deck(env, "model bench: buffer slewing", body, control)


def miller_elements(netlist):
    """The capacitors from the pad to fold2 in the core's netlist, drawn or extracted, moved
    between the nodes miller and 0."""
    elements = []
    subckt = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1].lower()
        elif head.startswith(".ends"):
            subckt = None
        elif subckt in ("core", "outstage") and len(words) > 3 and {words[1], words[2]} in MILLER_NODES:
            if head.startswith("c") or (head.startswith("x") and words[3].lower() == "cap_cmim"):
                elements.append(" ".join([words[0], "miller", "0"] + words[3:]))
    if not elements:
        raise BenchError(f"{netlist}: no capacitor from the pad to fold2 in core")
    return elements


def pad_deck(env):
    """Pad capacitance in power-down, and the Miller capacitance alone at the corner."""
    body = core_lines(enabled=False, load=False)
    body += ["vpad pad 0 dc 0.8 ac 1", "", "* the Miller capacitance as the netlist has it",
             "vmiller miller 0 dc 0 ac 1"] + miller_elements(env["SIGNOFF_NETLIST"])
    control = ["save i(vpad) i(vmiller)", "ac lin 1 1meg 1meg",
               "let pad_c = imag(-i(vpad)) / (2 * pi * 1e6)",
               "let miller_c = imag(-i(vmiller)) / (2 * pi * 1e6)",
               "print pad_c miller_c",
               "alter vpad acmag=0", "alter vsupply acmag=1", "ac lin 1 1meg 1meg",
               "let pad_supply_c = imag(i(vpad)) / (2 * pi * 1e6)", "print pad_supply_c"]
    return deck(env, "model bench: pad capacitance in power-down", body, control)


def mux_deck(env):
    """mux8 alone with its select lines at the shifters' levels, channel 0 on."""
    on = " ".join(["high"] + ["low"] * 7)
    onb = " ".join(["low"] + ["high"] * 7)
    lines = ["vhigh high 0 {vdd}", "vlow low 0 0", "vsupply vddio 0 {vdd}", ".param level=0.8", "",
             "* on resistance: about 10 uA drawn from out through 100 kOhm",
             "vron ronin 0 {level}", "rronload ronout ronsink 100k", "vronsink ronsink 0 {level - 1}",
             "vronfb ronfb 0 {level}",
             "vronrest ronrest 0 {level}",
             "xron ronin" + " ronrest" * 7 + f" ronout ronfb {on} {onb} low high vddio 0 mux8", "",
             "* on-channel capacitances: input, output and fb move together",
             "vcapin capin 0 dc {level} ac 1", "vcapout capout 0 dc {level} ac 1",
             "vcapfb capfb 0 dc {level} ac 1", "vcaprest caprest 0 {level}",
             "xcap capin" + " caprest" * 7 + f" capout capfb {on} {onb} low high vddio 0 mux8", "",
             "* off input: in1 moves, out held",
             "voffon offon 0 {level}", "voffin offin 0 dc {level} ac 1", "voffout offout 0 {level}",
             "voffrest offrest 0 {level}",
             "xoff offon offin" + " offrest" * 6 + f" offout offout {on} {onb} low high vddio 0 mux8"]
    control = ["save v(ronin) v(ronout) i(vronsink) i(vcapin) i(vcapout) i(voffin) i(voffout)"]
    for index, level in enumerate(LEVELS):
        control += [f"alterparam level={level}", "reset", "op",
                    f"let ron_{index} = (v(ronin) - v(ronout)) / i(vronsink)", f"print ron_{index}",
                    "ac lin 1 100k 100k",
                    f"let cin_on_{index} = imag(-i(vcapin)) / (2 * pi * 100e3)",
                    f"let cout_on_{index} = imag(-i(vcapout)) / (2 * pi * 100e3)",
                    f"let cin_off_{index} = imag(-i(voffin)) / (2 * pi * 100e3)",
                    f"let coff_{index} = imag(i(voffout)) / (2 * pi * 100e3)",
                    f"print cin_on_{index} cout_on_{index} cin_off_{index} coff_{index}"]
    return deck(env, "model bench: mux on resistance and capacitances", lines, control)


def parameters(env, workdir):
    """Every model parameter from the block runs, with the figures behind them."""
    figures = {}

    run("loop", loop_deck(env), workdir)
    frequency, gain_re, gain_im = read_table(workdir / "loop.txt", ("gain_re", "gain_im"))
    gain = [complex(re, im) for re, im in zip(gain_re, gain_im)]
    loop = loop_figures(frequency, gain)
    figures.update({"loop_a0": loop["a0"], "loop_ugf_mhz": loop["ugf_hz"] / 1e6,
                    "loop_pm_deg": loop["pm_deg"], "loop_gbw_mhz": loop["gbw_hz"] / 1e6})

    output = run("pad", pad_deck(env), workdir)
    cc = printed(output, "miller_c")
    pad_c = printed(output, "pad_c")
    pad_supply_c = printed(output, "pad_supply_c")
    figures.update({"miller_pf": cc * 1e12, "pad_off_pf": pad_c * 1e12, "pad_supply_pf": pad_supply_c * 1e12})

    output = run("input", input_deck(env), workdir)
    offsets = {name: printed(output, name) for name in ("offset_zero", "offset_mid", "offset_full")}
    input_c = printed(output, "input_c")
    well_c = printed(output, "well_c")
    supply_gain = printed(output, "supply_gain")
    iref_v = printed(output, "iref_v")
    figures.update({f"{name}_mv": value * 1e3 for name, value in offsets.items()})

    run("slew", slew_deck(env), workdir)
    time, pad = read_table(workdir / "slew.txt", ("v(pad)",))
    rise = slew_rate(time, pad, 2e-6, LOW, HIGH)
    fall = slew_rate(time, pad, 7e-6, HIGH, LOW)
    figures.update({"slew_rise_v_us": rise / 1e6, "slew_fall_v_us": fall / 1e6})

    output = run("mux", mux_deck(env), workdir)
    mux = {}
    for name in ("ron", "cin_on", "cout_on", "cin_off", "coff"):
        values = [printed(output, f"{name}_{index}") for index in range(len(LEVELS))]
        mux[name] = sum(values) / len(values)
        for level, value in zip(LEVELS, values):
            scale, unit = (1e-3, "kohm") if name == "ron" else (1e12, "pf")
            figures[f"mux_{name}_{unit}_{level:g}v".replace(".", "")] = value * scale

    cout = pad_c - cc - pad_supply_c
    a0 = loop["a0"]
    cload = cout + pad_supply_c + CLOAD + CBONDPAD
    start = fit_buffer(loop["ugf_hz"], loop["pm_deg"], a0, cc, cload, GM2, ROUT)
    gm1, cgate = fit_loop(frequency, gain, a0, cc, cload, GM2, ROUT, start)
    model = {
        "gm1": gm1, "cc": cc, "isr_rise": rise * cc, "isr_fall": fall * cc, "a0": a0, "gm2": GM2, "rout": ROUT,
        "cgate": cgate, "cin": input_c - well_c, "cwell": well_c, "cout": cout, "csupply": pad_supply_c,
        "vos": offsets["offset_mid"] + 0.8 / a0, "lsb": (offsets["offset_zero"] - offsets["offset_full"]) / 63,
        "ksupply": supply_gain, "vdd0": float(env["SIGNOFF_VDD"]),
        "rref": iref_v / 10e-6, "ron": mux["ron"], "cmuxin": mux["cin_on"], "cmuxout": mux["cout_on"], "coff": max(mux["coff"], 0.0),
    }
    for name, value in model.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is not a number")
    for name in ("gm1", "cc", "isr_rise", "isr_fall", "cgate", "cwell", "cout", "csupply", "lsb", "ron", "cmuxin",
                 "cmuxout", "rref"):
        if model[name] <= 0:
            raise BenchError(f"parameter {name} = {model[name]:g} is not positive")
    return model, figures


def settle_deck(env, top, params=""):
    """The channel step at the macro's pins; top is the transistor or the model subcircuit."""
    lines = [f"model bench: channel step, {top}"] + header(env["SIGNOFF_HEADER"])
    lines += [f".include {env['SIGNOFF_NETLIST']}"]
    if top == "akamux":
        lines.append(f".include {ROOT / 'netlist' / 'akamux.spice'}")
    else:
        lines.append(f".include {ROOT / 'model' / 'akamux_model.spice'}")
    lines += [OPTIONS, "",
              "vvddio vddio 0 pwl(0 0 3u {vdd})",
              "vvddcore vdd_core 0 pwl(0 0 0.5u 0 3.5u {vdd_core})",
              "* reference current, sunk with a 0.1 V compliance knee over an estimated 1 pF of wiring",
              "biref iref 0 i = 10u * tanh(v(iref) / 0.1)",
              "ciref iref 0 1p", "",
              "* sense points, each through 10 kOhm",
              f"vsense0 sense0 0 {LOW}", f"vsense1 sense1 0 {HIGH}"]
    for channel, level in enumerate(OTHER_LEVELS, start=2):
        lines.append(f"vsense{channel} sense{channel} 0 {level}")
    for channel in range(8):
        lines.append(f"rsense{channel} sense{channel} in{channel} 10k")

    edge = SOURCE_EDGE_US
    lines += ["", "* select: rises to move from channel 0 to channel 1, falls to move back",
              f"vselect select 0 pwl(0 0 {RISE_US}u 0 {RISE_US + edge}u {{vdd_core}} "
              f"{FALL_US}u {{vdd_core}} {FALL_US + edge}u 0)",
              "* core-side pins through the logic's output buffers",
              f"venable enablepin 0 pwl(0 0 {ENABLE_US}u 0 {ENABLE_US + edge}u {{vdd_core}})",
              f"vch0 ch0pin 0 pwl(0 0 {ENABLE_US}u 0 {ENABLE_US + edge}u {{vdd_core}} "
              f"{RISE_US}u {{vdd_core}} {RISE_US + edge}u 0 "
              f"{FALL_US + DEAD_US}u 0 {FALL_US + DEAD_US + edge}u {{vdd_core}})",
              f"vch1 ch1pin 0 pwl(0 0 {RISE_US + DEAD_US}u 0 {RISE_US + DEAD_US + edge}u {{vdd_core}} "
              f"{FALL_US}u {{vdd_core}} {FALL_US + edge}u 0)",
              "xbufen enable enablepin vdd_core 0 sg13g2_buf_1",
              "xbufch0 ch0 ch0pin vdd_core 0 sg13g2_buf_1",
              "xbufch1 ch1 ch1pin vdd_core 0 sg13g2_buf_1"]
    for channel in range(2, 8):
        lines.append(f"xbufch{channel} ch{channel} 0 vdd_core 0 sg13g2_buf_1")
    lines.append("* trim at mid code 100000")
    for bit in range(5):
        lines.append(f"xbuftrim{bit} trim{bit} 0 vdd_core 0 sg13g2_buf_1")
    lines.append("xbuftrim5 trim5 vdd_core vdd_core 0 sg13g2_buf_1")

    lines += ["", "xdut in0 in1 in2 in3 in4 in5 in6 in7 pad iref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable",
              f"+ trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio 0 {top}"]
    if params:
        lines.append(f"+ {params}")
    lines += ["* load: 20 pF and the bond pad, 0.25 pF estimated from the kit's metal figures",
              f"cload pad 0 {CLOAD:g}", f"cbondpad pad 0 {CBONDPAD:g}"]
    return lines


def settle(env, workdir, name, top, params=""):
    """Rising and falling settling times in us and the values read, retried with smaller steps."""
    for attempt, max_step in enumerate(MAX_STEPS, 1):
        lines = settle_deck(env, top, params)
        # Every supply starts at 0 V, so the transient starts from zero (uic): the operating
        # point at zero supplies does not converge at slow and would end as a transient one.
        lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save v(pad) v(select)",
                  f"tran 5n {STOP_US}u 0 {max_step} uic", f"wrdata {name}.txt v(pad) v(select)", ".endc", ".end"]
        try:
            run(name, lines, workdir)
            break
        except BenchError:
            if attempt == len(MAX_STEPS):
                raise
            log = workdir / f"{name}.log"
            log.replace(log.with_suffix(f".{max_step}.stopped"))
            print(f"model bench: {name} stopped with steps up to {max_step}; repeated with steps up to "
                  f"{MAX_STEPS[attempt]}", file=sys.stderr)
    time, pad, select = read_table(workdir / f"{name}.txt", ("v(pad)", "v(select)"))
    rising, falling = edges(time, select)
    rise, rise_final = settling(time, pad, rising)
    fall, fall_final = settling(time, pad, falling)
    return {"rise_us": rise * 1e6, "fall_us": fall * 1e6, "rise_final_v": rise_final,
            "fall_final_v": fall_final}


def instance_params(model):
    return " ".join(f"{name}={value:.6g}" for name, value in model.items())


def read_params(run):
    """The parameters in model.params of a model bench run's folder, and the corner that set them."""
    found = sorted(Path(run).glob("spec/model/*/model.params"))
    if len(found) != 1:
        raise BenchError(f"{run}: expected one model.params of the model bench, found {len(found)}")
    values = {}
    for item in found[0].read_text().split():
        name, _, value = item.partition("=")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise BenchError(f"{found[0]}: '{item}'") from error
    return values, found[0].parent.name


def main():
    if sys.argv[1:]:
        print(f"model bench: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        return 2
    try:
        env = environment()
        workdir = Path(env["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
        model, figures = parameters(env, workdir)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        for name, value in model.items():
            print(f"{name} = {value:.6g}")
        (workdir / "model.params").write_text(instance_params(model) + "\n")

        transistor = settle(env, workdir, "settle_transistor", "akamux")
        behaviour = settle(env, workdir, "settle_model", "akamux_model", instance_params(model))
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    errors = {}
    for direction in ("rise", "fall"):
        print(f"settle_model_us = {behaviour[direction + '_us']:.4f}")
        print(f"settle_transistor_us = {transistor[direction + '_us']:.4f}")
        errors[direction] = 100 * (behaviour[direction + "_us"] - transistor[direction + "_us"]) \
            / transistor[direction + "_us"]
        print(f"settle_error_{direction}_pct = {errors[direction]:.3f}")
    for name in ("rise_final_v", "fall_final_v"):
        print(f"model_{name} = {behaviour[name]:.6f}")
        print(f"transistor_{name} = {transistor[name]:.6f}")
    print(f"settle_error_pct = {worst(errors['rise'], errors['fall']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
