#!/usr/bin/env python3
"""Draw the datasheet's curves into doc/ from recorded and sign-off runs; this script generates those PNG files."""

import argparse
import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model_bench import CHANNEL_LENGTH, CHANNEL_START
from model_params import CODES, ParameterError, channel_response as model_response, read_parameters, select_code

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODE_COLOURS = {0: "tab:blue", 1: "tab:orange", 2: "tab:green", 3: "tab:red"}
CODE_LABELS = {0: "12 dB", 1: "6 dB", 2: "0 dB", 3: "-6 dB"}
TRANSISTOR_WINDOW = ("--start", f"{CHANNEL_START:g}", "--length", f"{CHANNEL_LENGTH:g}")
TONE = re.compile(r"tone\s+([\d.]+) MHz gain\s+(-?[\d.]+) dB")
DELAY = re.compile(r"^model_measure:\s+([\d.]+) MHz group delay\s+(-?[\d.]+) ns$", re.MULTILINE)


class PlotError(Exception):
    pass


def read_tones(path):
    try:
        with open(path) as handle:
            pairs = [TONE.search(line) for line in handle]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    pairs = [(float(match[1]), float(match[2])) for match in pairs if match]
    if len(pairs) < 3:
        raise PlotError(f"{path} holds {len(pairs)} tone lines")
    return np.array(pairs)


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"datasheet_plots: wrote {path}", file=sys.stderr)


def channel_response(folder, path):
    fig, axes = figure()
    for corner in CORNERS:
        tones = read_tones(os.path.join(folder, corner, "post.log"))
        axes.plot(tones[:, 0], tones[:, 1], "o-", markersize=3, color=COLOURS[corner], label=corner)
    axes.axvspan(3.96, 5.04, color="grey", alpha=0.15, label="cutoff window")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(-45, 18)
    axes.set_title("Channel response, transistors with the core extracted (recorded run response)", fontsize=8)
    axes.legend(fontsize=8)
    save(fig, path)


def group_delay(folder, path):
    fig, axes = figure()
    for corner in CORNERS:
        record = os.path.join(folder, corner, "model", "group_delay.dat")
        result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "model_measure.py"), record],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise PlotError(f"model_measure failed on {record}: {result.stderr.strip()[-300:]}")
        delays = np.array([(float(match[0]), float(match[1])) for match in DELAY.findall(result.stderr)])
        if len(delays) < 10:
            raise PlotError(f"model_measure gave {len(delays)} delays for {record}")
        variation = delays[:, 1].max() - delays[:, 1].min()
        axes.plot(delays[:, 0], delays[:, 1], "o-", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, variation {variation:.1f} ns")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Group delay (ns)")
    axes.set_title("Group delay in normal mode, model parameterised at each corner (bench model)", fontsize=8)
    axes.legend(fontsize=8)
    save(fig, path)


def doc_response(folder, path):
    fig, axes = figure()
    for corner in CORNERS:
        data = np.loadtxt(os.path.join(folder, corner, "doc_response.dat"))
        axes.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), "-", color=COLOURS[corner], label=f"normal, {corner}")
        axes.semilogx(data[:, 2], 20 * np.log10(data[:, 3]), "--", color=COLOURS[corner], label=f"preamble, {corner}")
    axes.axhline(-3.01, color="grey", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Closed over open loop (dB)")
    axes.set_ylim(-45, 3)
    axes.set_title("Offset canceller high-pass, schematic (.ac, bench doc)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    save(fig, path)


def measured_tones(record, window=()):
    """Tone gains of one multitone record, as channel_measure.py reports them."""
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "channel_measure.py"), record,
                             *window], capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"channel_measure failed on {record}: {result.stderr.strip()[-300:]}")
    tones = np.array([(float(match[1]), float(match[2])) for match in TONE.finditer(result.stderr)])
    if len(tones) < 3:
        raise PlotError(f"channel_measure gave {len(tones)} tones for {record}")
    return tones


def gain_codes(folder, label, path):
    """The model's channel response at each gain code from one run of the bench model."""
    try:
        values = read_parameters(os.path.join(folder, "model_params.txt"))
    except ParameterError as error:
        raise PlotError(str(error)) from None
    frequency = np.logspace(5, np.log10(20e6), 400)
    fig, axes = figure()
    for code in CODES:
        gain_db = 20 * np.log10(np.abs(model_response(select_code(values, code), frequency)))
        axes.semilogx(frequency / 1e6, gain_db, "-", color=CODE_COLOURS[code], label=f"code {code}, {CODE_LABELS[code]}")
        record = os.path.join(folder, "model", "multitone.dat" if code == 0 else f"code{code}/multitone.dat")
        tones = measured_tones(record)
        axes.semilogx(tones[:, 0], tones[:, 1], "o", markersize=3, color=CODE_COLOURS[code])

        # Mark the bench's transistor channels, code 0 at every corner and code 3 at tt
        transistors = os.path.join(folder, "channel.dat" if code == 0 else f"channel_code{code}.dat")
        if os.path.isfile(transistors):
            tones = measured_tones(transistors, TRANSISTOR_WINDOW)
            axes.semilogx(tones[:, 0], tones[:, 1], "x", markersize=6, color=CODE_COLOURS[code],
                          label=f"code {code}, transistors")
    axes.axvspan(3.96, 5.04, color="grey", alpha=0.15, label="cutoff window")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_ylim(-80, 18)
    axes.set_title(f"Channel at each gain code, model (lines: section equations, dots: Icarus), {label}", fontsize=7)
    axes.legend(fontsize=6, loc="lower left", ncol=2)
    save(fig, path)


def offset_histogram(folder, path):
    values = []
    for log in sorted(glob.glob(os.path.join(folder, "tt_vdd_1.62_sample_*", "run.log"))):
        with open(log) as handle:
            found = re.findall(r"^offset_mv\s*=\s*(\S+)", handle.read(), re.MULTILINE)
        if len(found) != 1:
            raise PlotError(f"{log} holds {len(found)} offset_mv lines")
        values.append(float(found[0]))
    if len(values) != 30:
        raise PlotError(f"found {len(values)} offset samples under {folder}, not 30")
    fig, axes = figure()
    reach = max(20.0, 2.5 * np.ceil(np.max(np.abs(values)) / 2.5))
    axes.hist(values, bins=np.arange(-reach, reach + 0.1, 2.5), color="tab:blue", edgecolor="black")
    for limit in (-15, 15):
        axes.axvline(limit, color="tab:red", linewidth=1)
    axes.set_xlabel("Output offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Output offset, 30 mismatch samples at tt and 1.62 V (sigma {np.std(values, ddof=1):.1f} mV)", fontsize=8)
    save(fig, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/hybrid_filter/spec", help="spec folder of a signoff run")
    parser.add_argument("--response", default="build/runs/response/spec/response", help="folder of the response runs")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--gain-codes", metavar="FOLDER", help="run folder of the bench model at one corner")
    parser.add_argument("--gain-codes-run", default="bench model", help="the run that made --gain-codes, for the title")
    parser.add_argument("--only-gain-codes", action="store_true", help="draw the gain-code plot alone")
    args = parser.parse_args()
    try:
        if args.gain_codes:
            gain_codes(args.gain_codes, args.gain_codes_run, os.path.join(args.out, "gain_codes.png"))
        elif args.only_gain_codes:
            raise PlotError("--only-gain-codes needs --gain-codes")
        if args.only_gain_codes:
            return 0
        channel_response(args.response, os.path.join(args.out, "channel_response.png"))
        group_delay(os.path.join(args.signoff, "model"), os.path.join(args.out, "group_delay.png"))
        doc_response(os.path.join(args.signoff, "doc"), os.path.join(args.out, "doc_response.png"))
        offset_histogram(os.path.join(args.signoff, "offset"), os.path.join(args.out, "offset_histogram.png"))
    except (PlotError, ParameterError, OSError, ValueError, IndexError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
