#!/usr/bin/env python3
"""Model bench: block runs, model parameters, model run and the transistor channel."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

import model_fit
from model_fit import ModelError
from model_params import CODES, NOMINAL_GAIN, code_name
from records import RecordError, read_columns

CLOCK_HZ = 80e6


# Offset transient: reset ends at 100 ns and the SC biquad rings out by 400 ns
OFFSET_STOP = 0.6e-6
OFFSET_START = 0.4e-6

# Transistor channel: the channel bench's tones and 2 us window, started once
# the transient after reset has died out. At tt the cutoff then agrees with
# the channel bench's own 3.2 us run within 0.01%; a start of 0.25 to 0.375 us
# leaves it 0.3% to 0.5% off.
CHANNEL_START = 0.45e-6
CHANNEL_LENGTH = 2e-6
CHANNEL_TONE = 0.02

# One transistor channel at -6 dB checks the model's gain codes, at tt only
CHECKED_CODE = 3
CHECKED_CORNERS = ("tt",)

# Limits of the OTA operating point before its gain is read
OTA_OFFSET_LIMIT = 0.01
OTA_CM_LIMIT = 0.05

SIMULATOR_FAILURES = re.compile(
    r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector|"
    r"is not defined|cannot open|could not find|unknown subckt|not parsed", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


def log(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse_figures(text):
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def require(figures, names, source):
    values = []
    for name in names:
        if name not in figures:
            raise ModelError(f"{source} printed no {name}")
        if not math.isfinite(figures[name]):
            raise ModelError(f"{source} printed {name} that is not finite")
        values.append(figures[name])
    return values


class Bench:
    def __init__(self, root, run_dir, header, netlist):
        self.root = root
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.cpu = {}
        self.running = []

    def render(self, template, **tokens):
        path = os.path.join(self.root, "benches", "model", template)
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise ModelError(f"cannot read the deck template {path}: {error.strerror}") from None
        tokens = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": self.root} | tokens
        for key, value in tokens.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z_]+@", text)
        if left:
            raise ModelError(f"the deck template {template} keeps {', '.join(sorted(set(left)))}")
        return text

    def start_ngspice(self, name, text):
        """Start one deck in the run folder, and return the run to finish."""
        deck = os.path.join(self.run_dir, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log(f"{name}: ngspice -b {deck}")
        output = (open(os.path.join(self.run_dir, f"{name}.out"), "w+"), open(os.path.join(self.run_dir, f"{name}.err"), "w+"))
        try:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.run_dir, stdout=output[0], stderr=output[1])
        except OSError as error:
            for stream in output:
                stream.close()
            raise ModelError(f"cannot run ngspice: {error.strerror}") from None
        run = (name, process, output)
        self.running.append(run)
        return run

    def finish_ngspice(self, run):
        """Wait for one deck, and return its printed figures and its CPU seconds."""
        name, process, output = run
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.running.remove(run)
        cpu = usage.ru_utime + usage.ru_stime
        streams = []
        for stream in output:
            stream.seek(0)
            streams.append(stream.read())
            stream.close()
            os.remove(stream.name)
        stdout, text = streams[0], streams[0] + streams[1]
        with open(os.path.join(self.run_dir, f"{name}.log"), "w") as handle:
            handle.write(text)
        failure = SIMULATOR_FAILURES.search(text)
        if process.returncode != 0 or failure:
            reason = failure.group(0).strip() if failure else f"exit status {process.returncode}"
            raise ModelError(f"{name}: ngspice failed ({reason}), see {name}.log")
        analysis = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", text)
        log(f"{name}: {cpu:.1f} CPU-s" + (f", ngspice analysis {float(analysis.group(1)):.1f} s" if analysis else ""))
        self.cpu[name] = cpu
        return parse_figures(stdout), cpu

    def ngspice(self, name, text):
        """Run one deck in the run folder, and return its printed figures and its CPU seconds."""
        return self.finish_ngspice(self.start_ngspice(name, text))

    def stop_all(self):
        for name, process, output in self.running:
            log(f"{name}: stopped")
            process.kill()
            process.wait()
            for stream in output:
                stream.close()
        self.running.clear()

    def python(self, name, arguments):
        """Run one project script, and return its printed figures and its CPU seconds."""
        script = os.path.join(self.root, "scripts", arguments[0])
        if not os.path.isfile(script):
            raise ModelError(f"scripts/{arguments[0]} is missing")
        log(f"{name}: {' '.join(['python3', 'scripts/' + arguments[0]] + arguments[1:])}")
        before = child_cpu()
        result = subprocess.run([sys.executable, script] + arguments[1:], cwd=self.root, capture_output=True, text=True)
        cpu = child_cpu() - before
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise ModelError(f"scripts/{arguments[0]} failed with exit status {result.returncode}")
        log(f"{name}: {cpu:.1f} CPU-s")
        self.cpu[name] = cpu
        return parse_figures(result.stdout), cpu

    def path(self, name):
        return os.path.join(self.run_dir, name)


def read_netlist(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the netlist {path}: {error.strerror}") from None


def fit_code(frequency, response, code):
    """Gain, pole, f0 and Q of the front end at one gain code, within the fit-error limits."""
    try:
        gain, pole_hz, f0_hz, q, error_db, error_deg = model_fit.fit_checked(frequency, response)
    except ModelError as error:
        raise ModelError(f"the front end at gain code {code}: {error}") from None
    log(f"front end fit at gain code {code} over {model_fit.FIT_BAND[0] / 1e6:g} to {model_fit.FIT_BAND[1] / 1e6:g} MHz: "
        f"gain {gain:.4f}, pole {pole_hz / 1e6:.3f} MHz, Tow-Thomas {f0_hz / 1e6:.3f} MHz Q {q:.4f}, "
        f"largest error {error_db:.3f} dB {error_deg:.2f} deg")
    return {"fe_gain": gain, "pole_hz": pole_hz, "tt_f0_hz": f0_hz, "tt_q": q}


def code_summary(per_code, transistor_rejection):
    """Worst of every code: the lowest and highest cutoff, the lowest rejection, the largest delay variation.

    The model's notch is deeper than the transistors', so the rejection of each
    code is the transistor channel's at code 0 moved by the model's change
    from code 0 to that code.
    """
    if sorted(per_code) != list(CODES):
        raise ModelError(f"figures for gain codes {sorted(per_code)}, not {list(CODES)}")
    cutoffs = [per_code[code]["cutoff_mhz"] for code in CODES]
    reference = per_code[CODES[0]]["rejection_11mhz_db"]
    return {
        "code_cutoff_low_mhz": min(cutoffs),
        "code_cutoff_high_mhz": max(cutoffs),
        "code_rejection_db": transistor_rejection + min(per_code[code]["rejection_11mhz_db"] - reference for code in CODES),
        "code_gd_variation_ns": max(per_code[code]["gd_variation_ns"] for code in CODES),
    }


def front_end(bench, sc_load):
    figures, _ = bench.ngspice("front_end", bench.render("front_end.sp", SC_LOAD=f"{sc_load:.6g}"))
    fe_offset, doc_offset, points = require(figures, ("fe_offset_v", "doc_offset_v", "front_end_points"), "front_end")
    frequency, (pole, off, normal, preamble_off, preamble) = model_fit.read_ac(bench.path("front_end.dat"), 5)
    if len(frequency) != points:
        raise ModelError(f"front_end.dat holds {len(frequency)} points, the analysis {points:g}")

    # Run codes 1 to 3 in a deck of their own. With all seven front ends in one
    # deck the .ac took 3.5 times the CPU time, and code 0's canceller corners
    # moved in the fourth digit.
    figures, _ = bench.ngspice("front_end_codes", bench.render("front_end_codes.sp", SC_LOAD=f"{sc_load:.6g}"))
    (code_points,) = require(figures, ("front_end_codes_points",), "front_end_codes")
    code_frequency, code_responses = model_fit.read_ac(bench.path("front_end_codes.dat"), 3)
    if len(code_frequency) != code_points:
        raise ModelError(f"front_end_codes.dat holds {len(code_frequency)} points, the analysis {code_points:g}")
    if len(code_frequency) != len(frequency) or np.any(code_frequency != frequency):
        raise ModelError("front_end.dat and front_end_codes.dat hold different frequencies")
    coded = dict(zip(CODES, [off] + code_responses))

    # Fit the whole front end at each code, and the pole node alone as a check
    fitted = {code: fit_code(frequency, coded[code], code) for code in CODES}
    f0_hz, q = fitted[0]["tt_f0_hz"], fitted[0]["tt_q"]
    node_gain, node_pole = model_fit.fit_pole(frequency, pole, model_fit.FIT_BAND)
    near = abs(frequency - 0.1e6).argmin()
    log(f"pole node alone: divider {node_gain:.4f}, pole {node_pole / 1e6:.3f} MHz; "
        f"front-end gain {abs(off[near]):.4f} at {frequency[near] / 1e6:g} MHz, {abs(off[0]):.4f} at {frequency[0]:g} Hz")

    # Canceller rate in each mode from its high-pass corner; the loop gain gives its sign
    rates = {}
    for mode, opened, closed in (("normal", off, normal), ("preamble", preamble_off, preamble)):
        crossing, sign = model_fit.unity_crossing(frequency, opened / closed - 1)
        corner = model_fit.highpass_corner(frequency, closed / opened)
        rates[mode] = sign * model_fit.integrator_rate(corner, f0_hz, q)
        log(f"canceller {mode}: -3 dB at {corner:.6g} Hz, |L| = 1 at {crossing:.6g} Hz, "
            f"{'negative feedback' if sign > 0 else 'REVERSED loop'}")
    parameters = {code_name(name, code): value for code in CODES for name, value in fitted[code].items()}
    return parameters | {
        "doc_normal_hz": rates["normal"], "doc_preamble_hz": rates["preamble"],
        "fe_offset_v": fe_offset, "doc_offset_v": doc_offset,
    }


def otas(bench, geometries):
    """Unit MIM capacitance of each geometry, the OTA gains and the OTA input capacitance."""
    units = []
    saves = []
    measures = []
    for index, (width, length) in enumerate(geometries, 1):
        units.append(f"Vunit{index} unit{index} 0 dc 0 ac 1\nXunit{index} unit{index} 0 {model_fit.MIM_MODEL} W={width:g} L={length:g}")
        saves.append(f"vunit{index}#branch")
        measures.append(f"let unit{index}_c = -imag(i(vunit{index}))/(2*pi*1e6)\necho \"unit{index}_c = $&unit{index}_c\"")
    text = bench.render("ota.sp", UNITS="\n".join(units), UNIT_SAVES=" ".join(saves), UNIT_MEASURES="\n".join(measures))
    figures, _ = bench.ngspice("ota", text)
    for index in (1, 2, 3):
        offset, shift = require(figures, (f"ota{index}_output_offset_v", f"ota{index}_cm_shift_v"), "ota")
        if abs(offset) > OTA_OFFSET_LIMIT or abs(shift) > OTA_CM_LIMIT:
            raise ModelError(f"OTA case {index}: outputs {offset * 1e3:.1f} mV apart and {shift * 1e3:.1f} mV off vcm, gain not read")
    gains = require(figures, ("ota1_gain", "ota2_gain", "ota_input_c"), "ota")
    unit_capacitance = {}
    for index, geometry in enumerate(geometries, 1):
        (value,) = require(figures, (f"unit{index}_c",), "ota")
        if value <= 0:
            raise ModelError(f"the MIM unit of {geometry[0]:g} by {geometry[1]:g} um measures {value:g} F")
        unit_capacitance[geometry] = value
        log(f"MIM unit {geometry[0]:g} by {geometry[1]:g} um: {value * 1e15:.3f} fF")
    return unit_capacitance, gains[0], gains[1], gains[2]


def offsets(bench):
    bench.ngspice("sc_offset", bench.render("sc_offset.sp", STOP=f"{OFFSET_STOP:g}"))
    try:
        data = read_columns(bench.path("sc_offset.dat"))
    except RecordError as error:
        raise ModelError(str(error)) from None
    if data.shape[1] != 6:
        raise ModelError(f"sc_offset.dat needs 6 columns, not {data.shape[1]}")
    return model_fit.sampled_offsets(data[:, 0], data[:, 1], data[:, 3], data[:, 5], OFFSET_START)


def model_at_code(bench, params_path, code):
    """Cutoff, 11 MHz rejection and group-delay variation of the model at one gain code."""
    folder = bench.path(os.path.join("model", f"code{code}"))
    os.makedirs(folder, exist_ok=True)
    bench.python(f"model_run_code{code}", ["model_run.py", params_path, folder, "--code", str(code)])
    figures, _ = bench.python(f"model_measure_code{code}", ["model_measure.py", os.path.join(folder, "group_delay.dat")])
    (gd_variation,) = require(figures, ("gd_variation_ns",), f"model_measure.py at code {code}")
    figures, _ = bench.python(f"model_channel_measure_code{code}", ["channel_measure.py", os.path.join(folder, "multitone.dat")])
    cutoff, rejection = require(figures, ("cutoff_mhz", "rejection_11mhz_db"), f"channel_measure.py on the model at code {code}")
    log(f"model at gain code {code}: cutoff {cutoff:.4f} MHz, rejection {rejection:.2f} dB, delay variation {gd_variation:.2f} ns")
    return {"cutoff_mhz": cutoff, "rejection_11mhz_db": rejection, "gd_variation_ns": gd_variation}


def record_length_us(path):
    try:
        data = read_columns(path)
    except RecordError as error:
        raise ModelError(str(error)) from None
    return (data[-1, 0] - data[0, 0]) * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    environment = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            print(f"model_bench: error: {name} is not set; run the bench through signoff", file=sys.stderr)
            return 1
        environment[name] = os.environ[name]
    root = os.getcwd()
    corner = environment["SIGNOFF_CORNER"]
    bench = Bench(root, environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    try:
        if not os.path.isfile(os.path.join(root, "design", "hybrid_filter.sp")):
            raise ModelError(f"{root} holds no design/hybrid_filter.sp; run from the project's root")
        netlist = read_netlist(bench.netlist)
        if not re.search(r"^\s*\.subckt\s+sky130_fd_sc_hd__clkbuf_4\b", netlist, re.IGNORECASE | re.MULTILINE):
            raise ModelError("the netlist holds no sky130_fd_sc_hd__clkbuf_4; list it in the bench's cells")
        log(f"corner {corner}, netlist {bench.netlist}")

        # Start the transistor channels, which take most of the bench's time, beside the block runs
        stop = CHANNEL_START + CHANNEL_LENGTH
        channel = bench.start_ngspice("channel", bench.render(
            "channel.sp", STOP=f"{stop:g}", GAIN_CODE=0, TONE=f"{CHANNEL_TONE:g}", RECORD="channel.dat"))
        checked_name = f"channel_code{CHECKED_CODE}"
        checked_channel = None
        if corner in CHECKED_CORNERS:
            tone = CHANNEL_TONE * NOMINAL_GAIN[0] / NOMINAL_GAIN[CHECKED_CODE]
            log(f"{checked_name}: transistor channel at gain code {CHECKED_CODE} with tones of {tone:g} V")
            checked_channel = bench.start_ngspice(checked_name, bench.render(
                "channel.sp", STOP=f"{stop:g}", GAIN_CODE=CHECKED_CODE, TONE=f"{tone:g}", RECORD=f"{checked_name}.dat"))

        # Read the SC biquad's capacitors from the netlist
        units, wiring, ground = model_fit.read_capacitors(netlist, "sc_biquad")
        geometries = model_fit.mim_geometries(units)

        # Measure the MIM unit, the OTAs and their input capacitance
        unit_capacitance, ota1_gain, ota2_gain, input_c = otas(bench, geometries)
        values, unequal = model_fit.capacitor_values(units, wiring, ground, unit_capacitance)
        for capacitor in unequal:
            log(f"warning: {capacitor} has unequal units on its two sides "
                f"({sum(units[capacitor][0].values())} and {sum(units[capacitor][1].values())}); the mean is used")
        lone_wiring = model_fit.net_wiring(netlist, "ota_folded_cascode", "inp", "inn")
        device_c = input_c - lone_wiring
        if device_c <= 0:
            raise ModelError(f"the OTA's input capacitance {input_c * 1e15:.1f} fF is not above its own wiring {lone_wiring * 1e15:.1f} fF")
        log(f"OTA gains {ota1_gain:.1f} and {ota2_gain:.1f}, input devices {device_c * 1e15:.1f} fF per side "
            f"beside virtual-ground wiring {values['cp1'] * 1e15:.1f} and {values['cp2'] * 1e15:.1f} fF")
        values["cp1"] += device_c
        values["cp2"] += device_c
        sc_load = values["c1"] + values["c2"] + 0.5 * sum(
            model_fit.net_wiring(netlist, "sc_biquad", net, partner, (c2_plate,))
            for net, partner, c2_plate in (("inp", "inn", "g2b"), ("inn", "inp", "g2a")))
        log(f"SC biquad input load {sc_load * 1e12:.3f} pF per side (C1, C2 and the input wiring)")

        # Fit the front end and the canceller loops
        parameters = front_end(bench, sc_load)

        # Offsets of the SC biquad and the track-and-hold
        sc_offset, th_offset = offsets(bench)
        log(f"offsets: SC biquad {sc_offset * 1e3:.4f} mV, track-and-hold {th_offset * 1e3:.4f} mV")

        # Write the parameter file
        parameters |= {name: values[name] for name in ("ca", "cb", "c1", "c2", "c4", "c5", "c6", "cp1", "cp2")}
        parameters |= {"clock_hz": CLOCK_HZ, "ota1_gain": ota1_gain, "ota2_gain": ota2_gain,
                       "sc_offset_v": sc_offset, "th_offset_v": th_offset}
        text = model_fit.format_parameters(parameters, (
            f"Generated by scripts/model_bench.py at corner {corner}",
            "from transistor runs of the listed cells, the SC biquad core and the OTA extracted where the netlist holds them",
        ))
        model_fit.parse_parameters(text)
        params_path = bench.path("model_params.txt")
        with open(params_path, "w") as handle:
            handle.write(text)
        for line in text.splitlines():
            log(f"  {line}")

        # Wait for the transistor channel
        bench.finish_ngspice(channel)
        figures, _ = bench.python("channel_measure", [
            "channel_measure.py", bench.path("channel.dat"), "--start", f"{CHANNEL_START:g}", "--length", f"{CHANNEL_LENGTH:g}"])
        channel_cutoff, channel_rejection = require(figures, ("cutoff_mhz", "rejection_11mhz_db"),
                                                    "channel_measure.py on the transistor channel")
        transistor_rate = bench.cpu["channel"] / (stop * 1e6)
        print(f"channel_cutoff_mhz = {channel_cutoff:.6g}", flush=True)

        # Run the model and measure it
        model_dir = bench.path("model")
        os.makedirs(model_dir, exist_ok=True)
        figures, _ = bench.python("model_run", ["model_run.py", params_path, model_dir])
        multitone_cpu, group_delay_cpu = require(figures, ("model_multitone_cpu_s", "model_group_delay_cpu_s"), "model_run.py")
        figures, _ = bench.python("model_measure", ["model_measure.py", os.path.join(model_dir, "group_delay.dat")])
        (gd_variation,) = require(figures, ("gd_variation_ns",), "model_measure.py")
        multitone = os.path.join(model_dir, "multitone.dat")
        figures, _ = bench.python("model_channel_measure", ["channel_measure.py", multitone])
        model_cutoff, model_rejection = require(figures, ("cutoff_mhz", "rejection_11mhz_db"), "channel_measure.py on the model")
        model_us = record_length_us(multitone)
        if multitone_cpu <= 0 or model_us <= 0:
            raise ModelError(f"the model's multitone run reports {multitone_cpu:g} CPU-s for {model_us:g} us")
        model_rate = multitone_cpu / model_us
        log(f"CPU per simulated us: transistors {transistor_rate:.2f} s, model {model_rate:.4g} s; "
            f"model group-delay run {group_delay_cpu:.1f} CPU-s")

        error_pct = 100 * abs(model_cutoff - channel_cutoff) / channel_cutoff
        print(f"gd_variation_ns = {gd_variation:.6g}")
        print(f"model_cutoff_mhz = {model_cutoff:.6g}")
        print(f"cutoff_error_pct = {error_pct:.6g}")
        print(f"model_speed_ratio = {transistor_rate / model_rate:.6g}", flush=True)

        # Run the model at the other gain codes
        per_code = {0: {"cutoff_mhz": model_cutoff, "rejection_11mhz_db": model_rejection, "gd_variation_ns": gd_variation}}
        for code in CODES[1:]:
            per_code[code] = model_at_code(bench, params_path, code)
        for code in CODES:
            for name in ("cutoff_mhz", "rejection_11mhz_db", "gd_variation_ns"):
                print(f"{name}_code{code} = {per_code[code][name]:.6g}")
        for name, value in code_summary(per_code, channel_rejection).items():
            print(f"{name} = {value:.6g}", flush=True)

        # Check the model at -6 dB against one transistor channel
        if checked_channel:
            name = checked_name
            bench.finish_ngspice(checked_channel)
            figures, _ = bench.python(f"{name}_measure", [
                "channel_measure.py", bench.path(f"{name}.dat"), "--start", f"{CHANNEL_START:g}", "--length", f"{CHANNEL_LENGTH:g}"])
            checked_gain, checked_cutoff, checked_rejection = require(
                figures, ("gain_db", "cutoff_mhz", "rejection_11mhz_db"),
                f"channel_measure.py on the transistor channel at code {CHECKED_CODE}")
            model_checked = per_code[CHECKED_CODE]["cutoff_mhz"]
            error_pct = 100 * abs(model_checked - checked_cutoff) / checked_cutoff
            print(f"channel_gain_db_code{CHECKED_CODE} = {checked_gain:.6g}")
            print(f"channel_cutoff_mhz_code{CHECKED_CODE} = {checked_cutoff:.6g}")
            print(f"channel_rejection_11mhz_db_code{CHECKED_CODE} = {checked_rejection:.6g}")
            print(f"cutoff_error_code{CHECKED_CODE}_pct = {error_pct:.6g}")
            print(f"channel_code{CHECKED_CODE}_cpu_s = {bench.cpu[name]:.6g}")
        else:
            log(f"corner {corner}: no transistor channel at gain code {CHECKED_CODE}, which runs at "
                f"{', '.join(CHECKED_CORNERS)} only")
    except ModelError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    finally:
        bench.stop_all()
        if bench.cpu:
            log("CPU-s by step: " + ", ".join(f"{name} {cpu:.1f}" for name, cpu in bench.cpu.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
