#!/usr/bin/python3
# Datasheet plots

import argparse
import csv
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ff_hot": "tab:red"}
GEOMETRIES = (("product", "0.5/0.35 um"), ("long", "2/1 um"), ("short", "0.3/0.13 um"))
SUBTRACTOR_LEVELS = ("0p4", "0p5", "0p6", "0p7", "0p8", "0p9", "1p0")
EXTRACTION_LIMIT_MV = 10.0
SUBTRACTOR_LIMIT_MV = 4.0
PHASE_MARGIN_LIMIT_DEG = 55.0
CLOCK_NS = 500.0
PHASE_CYCLES = 2
GAP_NS = 250.0


class InputError(Exception):
    pass


def say(message):
    print("plots: " + message, flush=True)


def read_text(path):
    if not os.path.isfile(path):
        raise InputError("missing input " + path)
    with open(path) as handle:
        return handle.read()


def read_values(path):
    """Rows of signoff's values.csv, keyed by (row, where)."""
    text = read_text(path)
    lines = text.splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise InputError(path + ": unexpected header")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            raise InputError("%s line %d: expected 5 fields, got %d" % (path, number, len(fields)))
        row, where, value, unit, _ = fields
        try:
            values[(row, where)] = (float(value), unit)
        except ValueError:
            raise InputError("%s line %d: value %r is not a number" % (path, number, value))
    return values


def value(values, row, where, unit):
    if (row, where) not in values:
        raise InputError("values.csv has no row %s at %s" % (row, where))
    number, found = values[(row, where)]
    if found != unit:
        raise InputError("values.csv row %s at %s is in %s, not %s" % (row, where, found, unit))
    return number


def read_figures(path, names):
    """Figures printed as 'name = number' in a run's log."""
    text = read_text(path)
    figures = {}
    for name in names:
        found = re.findall(r"^%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.MULTILINE)
        if len(found) != 1:
            raise InputError("%s: expected one line '%s = number', found %d" % (path, name, len(found)))
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise InputError("%s: %s = %r is not a number" % (path, name, found[0]))
    return figures


def read_columns(path, count):
    """A wrdata file: rows of count numbers, the scale in every even column."""
    text = read_text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise InputError("%s line %d: expected %d columns, got %d" % (path, number, count, len(fields)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError("%s line %d: not a number" % (path, number))
    if len(rows) < 10:
        raise InputError("%s: only %d rows" % (path, len(rows)))
    for row in rows:
        if any(row[column] != row[0] for column in range(0, count, 2)):
            raise InputError(path + ": the scale columns differ")
    return [[row[column] for row in rows] for column in range(count)]


def check_close(label, measured, signed_off, tolerance):
    if abs(measured - signed_off) > tolerance:
        raise InputError("%s: the log gives %.4f, values.csv %.4f" % (label, measured, signed_off))


def new_figure(pyplot, width=6.0, height=3.4):
    figure, axes = pyplot.subplots(figsize=(width, height))
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def save(figure, out_dir, name):
    path = os.path.join(out_dir, name + ".png")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": "Drawn by tools/plots.py (make plots)"})
    say("wrote %s (%d kB)" % (path, os.path.getsize(path) // 1024))


def plot_extraction(pyplot, values, spec_dir, out_dir):
    figure, axes = new_figure(pyplot)
    width = 0.25
    for corner_index, corner in enumerate(CORNERS):
        errors = []
        for geometry, _ in GEOMETRIES:
            log = os.path.join(spec_dir, "extract_" + geometry, corner, "post.log")
            figures = read_figures(log, ("vt_ext_mv", "vt_ref_mv"))
            error = figures["vt_ext_mv"] - figures["vt_ref_mv"]
            check_close(log, abs(error), value(values, "extraction_error_" + geometry, corner, "mV"), 0.002)
            errors.append(error)
        positions = [index + (corner_index - 1) * width for index in range(len(GEOMETRIES))]
        axes.bar(positions, errors, width, label=corner, color=CORNER_COLOURS[corner])
    axes.axhline(0.0, color="black", linewidth=0.8)
    axes.set_xticks(range(len(GEOMETRIES)))
    axes.set_xticklabels(["%s DUT\n%s" % (geometry, size) for geometry, size in GEOMETRIES])
    axes.set_ylabel("extracted VT - regression VT (mV)")
    axes.set_ylim(-3.0, 3.0)
    axes.set_title("Extraction error (limit +/-%.0f mV)" % EXTRACTION_LIMIT_MV, fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, out_dir, "extraction_error")
    pyplot.close(figure)


def plot_subtractor(pyplot, values, spec_dir, out_dir):
    figure, axes = new_figure(pyplot)
    names = ["error_%s_mv" % level for level in SUBTRACTOR_LEVELS]
    levels = [float(level.replace("p", ".")) for level in SUBTRACTOR_LEVELS]
    for corner in CORNERS:
        log = os.path.join(spec_dir, "subtractor", corner, "post.log")
        figures = read_figures(log, names)
        errors = [figures[name] for name in names]
        check_close(log, max(abs(error) for error in errors),
                    value(values, "subtractor_error", corner, "mV"), 0.002)
        axes.plot(levels, errors, marker="o", markersize=3, label=corner, color=CORNER_COLOURS[corner])
    for limit in (SUBTRACTOR_LIMIT_MV, -SUBTRACTOR_LIMIT_MV):
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VGS1 = VGS2 (V)")
    axes.set_ylabel("vout - vg (mV)")
    axes.set_ylim(-4.5, 4.5)
    axes.set_title("Subtractor error, dashed: limit", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, out_dir, "subtractor_error")
    pyplot.close(figure)


def plot_startup(pyplot, path, out_dir):
    columns = read_columns(path, 10)
    time_us = [moment * 1e6 for moment in columns[0]]
    vout, held, valid, ready, enable = (columns[index] for index in (1, 3, 5, 7, 9))
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 4.2), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    for axes in (upper, lower):
        axes.grid(True, color="0.85", linewidth=0.6)
    upper.plot(time_us, vout, linewidth=0.6, color="0.6", label="vout")
    upper.plot(time_us, held, linewidth=1.0, color="tab:blue", label="sampled by the next stage")
    upper.set_ylabel("V")
    upper.set_ylim(0.0, 1.2)
    upper.legend(fontsize=8, loc="upper right")
    lower.plot(time_us, enable, linewidth=1.0, color="0.3", label="en")
    lower.plot(time_us, [level + 1.6 for level in valid], linewidth=0.8, color="tab:green", label="valid")
    lower.plot(time_us, [level + 3.2 for level in ready], linewidth=1.0, color="tab:red", label="ready")
    lower.set_yticks([0.6, 2.2, 3.8])
    lower.set_yticklabels(["en", "valid", "ready"])
    lower.set_xlabel("time (us)")

    # End the plot 1 us after en falls, before the reference sweep
    half = 0.5 * max(enable)
    falls = [time_us[index] for index in range(1, len(enable))
             if enable[index - 1] >= half > enable[index]]
    if not falls:
        raise InputError(path + ": en never falls")
    lower.set_xlim(0.0, falls[-1] + 1.0)
    upper.set_title("Start-up, product DUT at tt", fontsize=10)
    save(figure, out_dir, "startup")
    pyplot.close(figure)


def plot_loop_gain(pyplot, path, out_dir):
    columns = read_columns(path, 8)
    frequency = columns[0]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    for axes in (upper, lower):
        axes.grid(True, which="both", color="0.85", linewidth=0.6)
        axes.set_xscale("log")
    for gain, phase, label, colour in ((1, 3, "transfer, phase 3", "tab:blue"),
                                       (5, 7, "transfer, phase 6", "tab:orange")):
        upper.plot(frequency, columns[gain], color=colour, linewidth=1.0, label=label)
        lower.plot(frequency, columns[phase], color=colour, linewidth=1.0)
    upper.axhline(0.0, color="black", linewidth=0.8)
    lower.axhline(PHASE_MARGIN_LIMIT_DEG - 180.0, color="0.4", linestyle="--", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8, loc="lower left")
    upper.set_title("Amplifier loop gain with the 2 pF load at tt, dashed: 55 deg margin", fontsize=10)
    save(figure, out_dir, "loop_gain")
    pyplot.close(figure)


def plot_model(pyplot, model_dir, out_dir):
    """vout of the model against vout of the transistors, from one model bench run."""
    whole = read_columns(os.path.join(model_dir, "whole", "startup.txt"), 10)
    model = read_columns(os.path.join(model_dir, "model", "model_vout.txt"), 2)
    figures = read_figures(os.path.join(model_dir, "command.log"),
                           ("vt_model_mv", "vt_transistor_mv", "vt_error_mv"))
    enable = whole[9]
    half = 0.5 * max(enable)
    falls = [whole[0][index] for index in range(1, len(enable))
             if enable[index - 1] >= half > enable[index]]
    end_s = falls[-1] if falls else whole[0][-1]
    end_s = min(end_s, model[0][-1])

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 4.6))
    for axes in (upper, lower):
        axes.grid(True, color="0.85", linewidth=0.6)
    for axes, start_s in ((upper, 0.0), (lower, end_s - 12e-6)):
        kept = [index for index, moment in enumerate(whole[0]) if start_s <= moment <= end_s]
        axes.plot([whole[0][index] * 1e6 for index in kept], [whole[1][index] for index in kept],
                  color="0.55", linewidth=0.8, label="transistors (vout)")
        kept = [index for index, moment in enumerate(model[0]) if start_s <= moment <= end_s]
        axes.plot([model[0][index] * 1e6 for index in kept], [model[1][index] for index in kept],
                  color="tab:blue", linewidth=0.8, linestyle="--", label="model (vout)")
        axes.set_ylabel("V")
    upper.set_ylim(0.0, 1.2)
    upper.legend(fontsize=8, loc="upper right")
    vt_v = figures["vt_transistor_mv"] / 1000.0
    lower.set_ylim(vt_v - 0.15, vt_v + 0.35)
    lower.set_xlabel("time (us)")
    upper.set_title("Model against the transistors, product DUT at tt: VT %.2f mV (model), %.2f mV"
                    % (figures["vt_model_mv"], figures["vt_transistor_mv"]), fontsize=10)
    lower.set_title("last two frames", fontsize=9)
    save(figure, out_dir, "model_vs_transistors")
    pyplot.close(figure)


def plot_frame_timing(pyplot, out_dir):
    """One steady frame and the start-up, from the sequencer's rules at PHASE_CYCLES = 2."""
    phase_ns = PHASE_CYCLES * CLOCK_NS
    frame_ns = 6 * phase_ns
    figure, (frame_axes, start_axes) = pyplot.subplots(2, 1, figsize=(7.0, 4.2),
                                                       gridspec_kw={"height_ratios": [3, 2]})

    # Steady frame: clock, phases, gap, valid
    times = []
    levels = []
    for cycle in range(int(frame_ns / CLOCK_NS)):
        start = cycle * CLOCK_NS
        times += [start, start + CLOCK_NS / 2, start + CLOCK_NS / 2, start + CLOCK_NS]
        levels += [1, 1, 0, 0]
    frame_axes.plot([moment / 1000 for moment in times], [level * 0.7 + 3 for level in levels],
                    color="black", linewidth=0.8)
    for phase in range(6):
        start = phase * phase_ns
        frame_axes.add_patch(pyplot.Rectangle((start / 1000, 2.0), (phase_ns - GAP_NS) / 1000, 0.7,
                                              facecolor="0.9", edgecolor="black", linewidth=0.6))
        frame_axes.text((start + (phase_ns - GAP_NS) / 2) / 1000, 2.35, str(phase + 1),
                        ha="center", va="center", fontsize=8)
        gap_start = start + phase_ns - GAP_NS
        frame_axes.add_patch(pyplot.Rectangle((gap_start / 1000, 1.0), GAP_NS / 1000, 0.7,
                                              facecolor="tab:orange", edgecolor="none"))
    valid_start = 5 * phase_ns + CLOCK_NS / 2
    valid_end = 5 * phase_ns + CLOCK_NS
    frame_axes.add_patch(pyplot.Rectangle((valid_start / 1000, 0.0), (valid_end - valid_start) / 1000, 0.7,
                                          facecolor="tab:green", edgecolor="none"))
    frame_axes.plot([0, frame_ns / 1000], [1.0, 1.0], color="0.5", linewidth=0.5)
    frame_axes.plot([0, frame_ns / 1000], [0.0, 0.0], color="0.5", linewidth=0.5)
    frame_axes.set_yticks([3.35, 2.35, 1.35, 0.35])
    frame_axes.set_yticklabels(["clk", "phase", "gap", "valid"])
    frame_axes.set_xlim(0, frame_ns / 1000)
    frame_axes.set_ylim(-0.2, 3.9)
    frame_axes.set_xlabel("time in a frame (us)", fontsize=8)
    frame_axes.set_title("Frame at PHASE_CYCLES = 2 (2 MHz clock)", fontsize=10)

    # Start-up: synchroniser, pre-load phase, load frame, two calibration frames, ready
    cycles_per_frame = 6 * PHASE_CYCLES
    steps = [("sync", 2), ("pre-load", 1), ("load", cycles_per_frame), ("cal 1", cycles_per_frame),
             ("cal 2", cycles_per_frame), ("extract", cycles_per_frame)]
    start = 0.0
    above = 1.85
    for label, length in steps:
        start_axes.add_patch(pyplot.Rectangle((start, 1.0), length, 0.7, facecolor="0.9",
                                              edgecolor="black", linewidth=0.6))
        # Stack the labels of short steps above their boxes
        if length < 6:
            start_axes.text(start, above, label, ha="left", va="center", fontsize=7)
            above += 0.3
        else:
            start_axes.text(start + length / 2, 1.35, label, ha="center", va="center", fontsize=8)
        start += length
    ready_cycle = 2 + 1 + 2 * cycles_per_frame + (5 * PHASE_CYCLES + 1)
    start_axes.plot([0, ready_cycle, ready_cycle, start], [0, 0, 0.7, 0.7], color="tab:red", linewidth=1.2)
    start_axes.set_yticks([1.35, 0.35])
    start_axes.set_yticklabels(["frame", "ready"])
    start_axes.set_xlim(0, start)
    start_axes.set_ylim(-0.2, 2.4)
    start_axes.set_xlabel("clock cycles after en rises", fontsize=8)
    save(figure, out_dir, "frame_timing")
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots")
    parser.add_argument("spec_dir", help="signoff's spec folder of the models configuration")
    parser.add_argument("out_dir")
    parser.add_argument("--startup", help="startup.txt of an extract_product run at tt")
    parser.add_argument("--loop-gain", help="loop_gain.txt of an amp_loop run at tt")
    parser.add_argument("--model", help="run folder of a model bench run at tt")
    arguments = parser.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        sys.exit("plots: matplotlib is missing (Debian's python3-matplotlib)")

    startup = arguments.startup or os.path.join(arguments.spec_dir, "extract_product", "tt", "startup.txt")
    loop_gain = arguments.loop_gain or os.path.join(arguments.spec_dir, "amp_loop", "tt", "loop_gain.txt")
    model_dir = arguments.model or os.path.join(arguments.spec_dir, "model", "tt")
    os.makedirs(arguments.out_dir, exist_ok=True)

    # Draw every plot that has its inputs, then fail if one had not
    failed = []
    steps = (
        ("extraction error", lambda: plot_extraction(
            pyplot, read_values(os.path.join(arguments.spec_dir, "values.csv")), arguments.spec_dir,
            arguments.out_dir)),
        ("subtractor error", lambda: plot_subtractor(
            pyplot, read_values(os.path.join(arguments.spec_dir, "values.csv")), arguments.spec_dir,
            arguments.out_dir)),
        ("start-up", lambda: plot_startup(pyplot, startup, arguments.out_dir)),
        ("loop gain", lambda: plot_loop_gain(pyplot, loop_gain, arguments.out_dir)),
        ("model against the transistors", lambda: plot_model(pyplot, model_dir, arguments.out_dir)),
        ("frame timing", lambda: plot_frame_timing(pyplot, arguments.out_dir)),
    )
    for name, step in steps:
        say("drawing " + name)
        try:
            step()
        except InputError as error:
            say("FAILED %s: %s" % (name, error))
            failed.append(name)
    if failed:
        say("%d plot(s) not drawn: %s" % (len(failed), ", ".join(failed)))
        sys.exit(1)
    say("all plots drawn")


if __name__ == "__main__":
    main()
