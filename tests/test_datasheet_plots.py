# ==============================================================================
# test_datasheet_plots.py  Datasheet curves from made-up run folders
# ==============================================================================

import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
MODEL_CASE = ROOT / "tests" / "cases" / "model_parameters.json"
PLOTS = ("datasheet_inl.png", "datasheet_dnl.png", "datasheet_spectrum.png", "datasheet_step.png")

BOW_LSB = 0.3
STEP_MV = 255.0
DELAY_NS = 0.2
TAU_NS = 0.05


# ------------------------------------------------------------------------------
# Made-up runs
# ------------------------------------------------------------------------------

def bowed_outputs(bow):
    """A transfer curve of 1 mV a code with a parabolic INL of bow LSB at mid-scale."""
    codes = np.arange(256)
    return (codes + bow * 4 * codes * (255 - codes) / 255 ** 2) * 1e-3


def step_record(path):
    """wrdata columns of outp, outn and clk: a first-order step to 255 LSB
    DELAY_NS after the clk edge near 5.6 ns, and back after the one near 8.6 ns."""
    time = np.arange(0, 10.6, 0.001)
    clock = np.where(((time - 0.6) % 1.0) < 0.5, 1.2, 0.0)
    clock[time < 0.6] = 0.0

    def rise(edge):
        after = np.clip(time - edge - DELAY_NS, 0, None)
        return np.where(time > edge + DELAY_NS, -np.expm1(-after / TAU_NS), 0.0)

    output = STEP_MV * (rise(5.6) - rise(8.6)) * 1e-3
    outp, outn = 1.0 - output / 2, 1.0 + output / 2
    rows = [f"{t * 1e-9:.6e} {p:.9e} {t * 1e-9:.6e} {n:.9e} {t * 1e-9:.6e} {c:.3e}"
            for t, p, n, c in zip(time, outp, outn, clock)]
    path.write_text("\n".join(rows) + "\n")


def spec_folder(base, corners=("typical",)):
    for corner in corners:
        linearity = base / "static_linearity" / f"{corner}_sample_1"
        linearity.mkdir(parents=True)
        (linearity / "static_linearity.json").write_text(json.dumps({"outputs": list(bowed_outputs(BOW_LSB))}))
        step = base / "step_response" / corner
        step.mkdir(parents=True)
        step_record(step / "step_response.dat")
        run = base / "model" / f"{corner}_sample_1"
        run.mkdir(parents=True)
        shutil.copy(MODEL_CASE, run / "model_parameters.json")
    return base


def draw(source, out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--source", str(source), "--label", "test run",
                           "--out", str(out), *extra], capture_output=True, text=True, cwd=ROOT)


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_curves_carry_known_answers(tmp_path):
    result = draw(spec_folder(tmp_path / "spec"), tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert f"INL typical sample 1: worst of the curve {BOW_LSB:.3f} LSB" in result.stdout
    settle = DELAY_NS + TAU_NS * math.log(STEP_MV / 0.5)
    for name in ("rise", "fall"):
        found = re.search(rf"step typical {name}: settles in ([0-9.]+) ns, LSB ([0-9.]+) mV", result.stdout)
        assert found, result.stdout
        assert abs(float(found.group(1)) - settle) < 0.002
        assert float(found.group(2)) == 1.0
    for name in PLOTS:
        assert (tmp_path / "out" / name).stat().st_size > 0


def test_missing_corners_are_named_and_present_ones_drawn(tmp_path):
    source = spec_folder(tmp_path / "spec", corners=("slow",))
    result = draw(source, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    assert "INL slow sample 1" in result.stdout and "typical" not in result.stdout


def test_missing_model_runs_fail_and_write_nothing(tmp_path):
    source = spec_folder(tmp_path / "spec")
    empty = tmp_path / "empty"
    empty.mkdir()
    result = draw(source, tmp_path / "out", "--model", str(empty))
    assert result.returncode != 0
    assert "holds no <corner>_sample_<n> run" in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_linearity_record_fails(tmp_path):
    source = spec_folder(tmp_path / "spec")
    (source / "static_linearity" / "typical_sample_1" / "static_linearity.json").write_text('{"outputs": [1, 2]')
    result = draw(source, tmp_path / "out")
    assert result.returncode != 0
    assert "static_linearity.json" in result.stderr
