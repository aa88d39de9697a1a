#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Datasheet curves from recorded runs
# ==============================================================================

import argparse
import json
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import step_response  # noqa: E402
from zantrel import measure, model  # noqa: E402
from zantrel.measure import MeasureError  # noqa: E402

CORNERS        = ("typical", "slow", "fast")
COLOURS        = {"typical": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE_INCHES    = (6.4, 4.0)
DPI            = 100
CAPTION_WIDTH  = 118

INL_LIMIT_LSB  = 0.6
DNL_LIMIT_LSB  = 0.5
SFDR_LIMIT_DBC = 52.0
SETTLE_LSB     = 0.5
SETTLE_NS      = 0.8
NOISE_SEED     = 1

STEP_BEFORE_NS = 0.3
STEP_AFTER_NS  = 2.0
ZOOM_LSB       = 3.0


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def corner_order(name):
    return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)


def sample_runs(folder, bench, record):
    """Record files of every <corner>_sample_<n> run of a bench, by corner."""
    bench_folder = Path(folder) / bench
    runs = {}
    if bench_folder.is_dir():
        for run in bench_folder.iterdir():
            found = re.fullmatch(r"(\w+?)_sample_(\d+)", run.name)
            if found and run.is_dir():
                path = run / record
                if not path.is_file():
                    raise MeasureError(f"{bench} run {run.name} has no {record}")
                runs.setdefault(found.group(1), []).append((int(found.group(2)), path))
    if not runs:
        raise MeasureError(f"{bench_folder} holds no <corner>_sample_<n> run")
    return {corner: sorted(runs[corner]) for corner in sorted(runs, key=corner_order)}


def corner_runs(folder, bench, record):
    """Record file of every <corner> run of a bench."""
    bench_folder = Path(folder) / bench
    runs = {}
    if bench_folder.is_dir():
        for run in bench_folder.iterdir():
            if run.is_dir() and (run / record).is_file():
                runs[run.name] = run / record
    if not runs:
        raise MeasureError(f"{bench_folder} holds no run with {record}")
    return {corner: runs[corner] for corner in sorted(runs, key=corner_order)}


def drawn(runs):
    """Which corners a plot holds, and which of the three it lacks."""
    parts = []
    for corner, entries in runs.items():
        if isinstance(entries, list):
            count = len(entries)
            parts.append(f"{corner} ({count} sample{'s' if count > 1 else ''})")
        else:
            parts.append(corner)
    text = "Corners drawn: " + ", ".join(parts) + "."
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        text += f" Not in this run: {', '.join(missing)}."
    return text


# ------------------------------------------------------------------------------
# Static linearity
# ------------------------------------------------------------------------------

def linearity_curves(folder):
    curves = {}
    for corner, runs in sample_runs(folder, "static_linearity", "static_linearity.json").items():
        for sample, path in runs:
            try:
                inl, dnl = measure.inl_dnl(json.loads(path.read_text())["outputs"])
            except (json.JSONDecodeError, KeyError, TypeError, MeasureError) as error:
                raise MeasureError(f"{path} holds no transfer curve: {error}") from None
            curves.setdefault(corner, []).append((sample, inl, dnl))
    return curves


# ------------------------------------------------------------------------------
# Model spectrum
# ------------------------------------------------------------------------------

def model_spectrum(path):
    """Spectrum in dBc and SFDR of one parameter set, trimmed with the
    comparator offset of the sign that gives the lower SFDR, as the sfdr row takes it."""
    try:
        parameters = model.validate(json.loads(path.read_text()))
    except (json.JSONDecodeError, MeasureError) as error:
        raise MeasureError(f"{path}: {error}") from None
    data = model.sine_codes(model.RECORD_PERIODS, model.TONE_CYCLES)
    offset = parameters["comparator_offset_v"]
    worst = None
    for sign in (1, -1):
        codes = model.search(parameters, sign * offset)
        _, record = model.dynamic_output(parameters, data, codes, NOISE_SEED)
        dbc, spur = model.sfdr(record, model.RECORD_PERIODS, model.TONE_CYCLES)
        if worst is None or dbc < worst["sfdr_dbc"]:
            worst = {"sfdr_dbc": dbc, "spur": spur, "record": record}

    magnitude = np.abs(np.fft.rfft(worst["record"]))[:model.RECORD_PERIODS // 2 + 1]
    relative = magnitude / magnitude[model.TONE_CYCLES]
    rate = 1 / parameters["timing"]["period_s"]
    bins = np.arange(1, magnitude.size)
    worst["frequency_hz"] = bins * rate / model.RECORD_PERIODS
    worst["dbc"] = 20 * np.log10(np.maximum(relative[1:], 1e-12))
    worst["tone_hz"] = model.TONE_CYCLES * rate / model.RECORD_PERIODS
    return worst


def spectra(folder):
    """The sample with the lowest SFDR at each corner, and how many were read."""
    chosen = {}
    for corner, runs in sample_runs(folder, "model", "model_parameters.json").items():
        results = [(sample, model_spectrum(path)) for sample, path in runs]
        for sample, result in results:
            print(f"model {corner} sample {sample}: SFDR {result['sfdr_dbc']:.2f} dBc")
        sample, result = min(results, key=lambda entry: entry[1]["sfdr_dbc"])
        chosen[corner] = {"sample": sample, "samples": len(runs), **result}
    return chosen


# ------------------------------------------------------------------------------
# Full-scale step
# ------------------------------------------------------------------------------

def step_curves(path):
    """Rising and falling step in LSB against time from each switching edge."""
    record = measure.read_columns(path, ["outp", "outn", "clk"])
    time, clock = record["time"], record["clk"]
    output = record["outn"] - record["outp"]
    edges = measure.crossings(time, clock, 0.5 * (clock.max() + clock.min()), rising=True)

    zero = measure.quiet_level(time, output, *step_response.ZERO_HOLD, step_response.QUIET_WIDTH)
    steps = []
    for step in step_response.STEPS:
        near = edges[abs(edges - step["edge_near"]) < 0.25e-9]
        if near.size != 1:
            raise MeasureError(f"{path}: no single clock edge near {step['edge_near'] * 1e9:.1f} ns")
        stop = min(step["stop"], time[-1])
        final = measure.quiet_level(time, output, near[0] + step_response.QUIET_AFTER, stop,
                                    step_response.QUIET_WIDTH)
        steps.append((step["name"], near[0], stop, final))
    lsb = (steps[0][3] - zero) / (measure.CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"{path}: the full-scale step has the wrong sign")

    curves = {"lsb_mv": lsb * 1e3}
    for name, edge, stop, final in steps:
        window = (time >= edge - STEP_BEFORE_NS * 1e-9) & (time <= stop)
        settle = measure.settle_time(time[time <= stop], output[time <= stop], edge, final, SETTLE_LSB * lsb)
        curves[name] = {"time_ns": (time[window] - edge) * 1e9,
                        "level_lsb": (output[window] - zero) / lsb,
                        "error_lsb": (output[window] - final) / lsb,
                        "settle_ns": settle * 1e9}
    return curves


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI)
    return figure, axes


def finish(figure, caption, path, bottom):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.text(0.01, 0.01, textwrap.fill(caption, CAPTION_WIDTH), fontsize=6.5, va="bottom", ha="left")
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_linearity(curves, which, limit, label, path, source_text):
    figure, axis = new_figure()
    for corner, runs in curves.items():
        for index, (sample, inl, dnl) in enumerate(runs):
            values = inl if which == "INL" else dnl
            codes = np.arange(values.size) + (0 if which == "INL" else 1)
            axis.plot(codes, values, linewidth=0.7, color=COLOURS.get(corner),
                      label=corner if index == 0 else None)
            print(f"{which} {corner} sample {sample}: worst of the curve {measure.worst(values):.3f} LSB")
    for level in (limit, -limit):
        axis.axhline(level, color="black", linestyle="--", linewidth=0.8)
    axis.text(2, limit * 0.92, f"limit {limit:g} LSB", fontsize=7, va="top")
    axis.set_xlim(0, measure.CODES - 1)
    axis.set_ylim(-1.25 * limit, 1.25 * limit)
    axis.set_xlabel("code")
    axis.set_ylabel(f"{which} after trim (LSB)")
    axis.legend(loc="lower right", fontsize=7, ncol=3)
    axis.grid(linewidth=0.3)
    caption = (f"{which} after trim, endpoint fit, of the superposed transfer curve of static_linearity at the "
               f"trim codes that the tester procedure found and held, extracted array, {label}. "
               f"{source_text} The {which.lower()} row also takes the codes of the comparator's "
               "three-sigma offset of either sign and adds the superposition error, so it reads higher "
               "than these curves.")
    finish(figure, caption, path, 0.13)


def plot_spectrum(chosen, label, path, source_text):
    figure, axis = new_figure()
    for corner, result in chosen.items():
        axis.plot(result["frequency_hz"] / 1e6, result["dbc"], linewidth=0.6, color=COLOURS.get(corner),
                  label=f"{corner}, sample {result['sample']}, SFDR {result['sfdr_dbc']:.1f} dBc")
    axis.axhline(-SFDR_LIMIT_DBC, color="black", linestyle="--", linewidth=0.8)
    axis.text(495, -SFDR_LIMIT_DBC + 2, f"SFDR limit {SFDR_LIMIT_DBC:g} dBc", fontsize=7, ha="right")
    axis.set_xlim(0, 500)
    axis.set_ylim(-140, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output spectrum (dBc)")
    axis.legend(loc="upper right", fontsize=7, bbox_to_anchor=(1, 0.9))
    axis.grid(linewidth=0.3)
    tone = next(iter(chosen.values()))["tone_hz"] / 1e6
    caption = (f"Model output spectrum, v(outn) - v(outp), full-scale sine of {model.TONE_CYCLES} cycles in "
               f"{model.RECORD_PERIODS} samples ({tone:.1f} MHz) at 1 GS/s, coherent FFT over the first "
               "Nyquist zone. Parameters from the block runs of "
               f"{label}. Trim codes from the model's search with the comparator offset of the sign "
               f"that gives the lower SFDR, noise estimate from .noise with seed {NOISE_SEED}. "
               f"At each corner the sample with the lowest SFDR is drawn. {source_text}")
    finish(figure, caption, path, 0.13)


def plot_step(curves, label, path, source_text):
    figure, (full, zoom) = new_figure(2)
    for corner, steps in curves.items():
        colour = COLOURS.get(corner)
        for name, style in (("rise", "-"), ("fall", "--")):
            step = steps[name]
            full.plot(step["time_ns"], step["level_lsb"], style, linewidth=0.8, color=colour,
                      label=corner if name == "rise" else None)
            zoom.plot(step["time_ns"], step["error_lsb"], style, linewidth=0.8, color=colour,
                      label=f"{corner} {name}, {step['settle_ns']:.2f} ns")
            print(f"step {corner} {name}: settles in {step['settle_ns']:.3f} ns, LSB {steps['lsb_mv']:.4f} mV")
    for level in (SETTLE_LSB, -SETTLE_LSB):
        zoom.axhline(level, color="black", linestyle=":", linewidth=0.8)
    zoom.axvline(SETTLE_NS, color="black", linestyle="--", linewidth=0.8)
    zoom.text(SETTLE_NS + 0.03, -ZOOM_LSB * 0.9, f"{SETTLE_NS:g} ns", fontsize=7)
    full.set_ylim(-20, measure.CODES + 20)
    zoom.set_ylim(-ZOOM_LSB, ZOOM_LSB)
    for axis in (full, zoom):
        axis.set_xlim(-STEP_BEFORE_NS, STEP_AFTER_NS)
        axis.set_xlabel("time from the switching clk edge (ns)")
        axis.grid(linewidth=0.3)
    full.set_ylabel("differential output (LSB)")
    zoom.set_ylabel("distance from the held level (LSB)")
    full.legend(loc="center right", fontsize=7)
    zoom.legend(loc="upper right", fontsize=6)
    caption = (f"Full-scale step of step_response, code 0 to 255 (solid) and back (dashed), v(outn) - v(outp) "
               "in LSB of the step's own swing divided by 255, extracted array, "
               f"{label}. The dotted lines are the {SETTLE_LSB:g} LSB band around each held level. "
               f"{source_text}")
    finish(figure, caption, path, 0.11)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a recorded sign-off")
    parser.add_argument("--source", required=True, help="spec folder of a sign-off run")
    parser.add_argument("--label", required=True, help="name of that run for the captions")
    parser.add_argument("--model", help="spec folder holding model/<corner>_sample_<n>, by default --source")
    parser.add_argument("--model-label", help="name of the model run, by default --label")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs")
    args = parser.parse_args()
    model_folder = args.model or args.source
    model_label = args.model_label or args.label

    # read every run before any PNG is written
    try:
        linearity = linearity_curves(args.source)
        step_paths = corner_runs(args.source, "step_response", "step_response.dat")
        steps = {corner: step_curves(path) for corner, path in step_paths.items()}
        chosen = spectra(model_folder)
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    model_text = drawn({corner: [None] * result["samples"] for corner, result in chosen.items()})
    plot_linearity(linearity, "INL", INL_LIMIT_LSB, args.label, out / "datasheet_inl.png", drawn(linearity))
    plot_linearity(linearity, "DNL", DNL_LIMIT_LSB, args.label, out / "datasheet_dnl.png", drawn(linearity))
    plot_spectrum(chosen, model_label, out / "datasheet_spectrum.png", model_text)
    plot_step(steps, args.label, out / "datasheet_step.png", drawn(steps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
