#!/usr/bin/env python3
# ==============================================================================
# trim_study.py  Model INL and DNL before and after the trim search
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zantrel import model  # noqa: E402

SIZE_INCHES = (7.2, 4.0)
DPI         = 100
WORSE_LSB   = 0.01

# name, cell sigma, gradient, sense pair mismatch and comparator threshold
# (volts at the sense nodes); the common terms are taken with either sign
CASES = [
    ("cells 0.15%",                        0.0015, 0.00, 0.0,    0.0),
    ("cells 1%",                           0.01,   0.00, 0.0,    0.0),
    ("cells 3%",                           0.03,   0.00, 0.0,    0.0),
    ("cells 0.15%, gradient 2%",           0.0015, 0.02, 0.0,    0.0),
    ("cells 0.15%, 0.31% and 0.77 mV",     0.0015, 0.00, 0.0031, 0.77e-3),
    ("cells 0.15%, 0.1% and 0.3 mV",       0.0015, 0.00, 0.001,  0.3e-3),
]


def run_case(sigma, gradient, mismatch, offset):
    """Figures of one case, the worse sign of the common terms for each array."""
    found = model.trim_study(sigma, gradient, sense_mismatch=mismatch, offset_v=offset)
    if mismatch or offset:
        other = model.trim_study(sigma, gradient, sense_mismatch=-mismatch, offset_v=-offset)
        for name in ("inl_after", "dnl_after"):
            found[name] = np.maximum(found[name], other[name])
    return found


def table(results):
    lines = ["| Case | INL before, median | INL after, median | INL before, worst | INL after, worst "
             "| DNL before, worst | DNL after, worst | Arrays worse by over 0.01 LSB |",
             "|---|---|---|---|---|---|---|---|"]
    for name, found in results:
        worse = int(np.sum(found["inl_after"] > found["inl_before"] + WORSE_LSB))
        lines.append(f"| {name} | {np.median(found['inl_before']):.3f} | {np.median(found['inl_after']):.3f} "
                     f"| {found['inl_before'].max():.3f} | {found['inl_after'].max():.3f} "
                     f"| {found['dnl_before'].max():.3f} | {found['dnl_after'].max():.3f} "
                     f"| {worse} of {found['inl_before'].size} |")
    return "\n".join(lines) + "\n"


def plot(results, path):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    positions = np.arange(len(results))
    before = [found["inl_before"] for _, found in results]
    after = [found["inl_after"] for _, found in results]
    left = axes.boxplot(before, positions=positions - 0.18, widths=0.3, patch_artist=True)
    right = axes.boxplot(after, positions=positions + 0.18, widths=0.3, patch_artist=True)
    for box in left["boxes"]:
        box.set_facecolor("tab:grey")
    for box in right["boxes"]:
        box.set_facecolor("tab:blue")
    axes.set_yscale("log")
    axes.set_xticks(positions, [name.replace(", ", ",\n") for name, _ in results], fontsize=7)
    axes.set_ylabel("INL (LSB)")
    axes.set_title(f"Model, {model.STUDY_SEEDS} arrays a case: before trim (grey), after (blue)", fontsize=9)
    axes.grid(True, which="both", axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "trim_study.png")
    args = parser.parse_args(argv)
    results = [(name, run_case(*case)) for name, *case in CASES]
    print(table(results), end="")
    plot(results, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
