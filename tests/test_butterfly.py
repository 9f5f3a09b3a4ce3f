import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "butterfly.py"
sys.path.insert(0, str(ROOT / "measure"))

import butterfly  # noqa: E402

VDD = 1.0


# KNOWN CURVES
def step(threshold):
    return lambda x: np.where(x < threshold, VDD, 0.0)


def read_like(x):
    """1 V up to 0.4 V, straight down to 0.1 V at 0.6 V, then 0.1 V."""
    return np.clip(1.0 - 4.5 * (x - 0.4), 0.1, 1.0)


def traces(q_to_qb, qb_to_q, points=4001):
    """(q, qb) traces with a flat start and end around the ramp, as the deck writes them."""
    ramp = np.linspace(0.0, VDD, points)
    forced = np.concatenate([np.zeros(50), ramp, np.full(50, VDD)])
    q_trace = (forced, q_to_qb(forced))
    qb_trace = (qb_to_q(forced), forced)
    return q_trace, qb_trace


def write_trace(path, trace):
    q, qb = trace
    time = np.arange(len(q)) * 1e-11
    with open(path, "w") as handle:
        handle.write(" time              v(xcell.q)        v(xcell.qb)      \n")
        for row in zip(time, q, qb):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + " \n")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


# LARGEST SQUARE
def test_symmetric_steps_give_half_supply():
    q_trace, qb_trace = traces(step(0.5), step(0.5))
    assert butterfly.snm(q_trace, qb_trace) == pytest.approx(0.5, abs=1e-3)


def test_straight_line_read_curve():
    # Corners (0.1, 0.6) and (0.1 + s, 0.6 + s) on the sloped part: s = (2.35 - 0.6) / 5.5
    q_trace, qb_trace = traces(read_like, read_like)
    assert butterfly.snm(q_trace, qb_trace) == pytest.approx(1.75 / 5.5, abs=1e-3)


@pytest.mark.parametrize("q_threshold, qb_threshold, low_lobe, high_lobe", [
    (0.3, 0.5, 0.3, 0.5),
    (0.7, 0.5, 0.5, 0.3),
])
def test_unequal_lobes_in_both_orders(q_threshold, qb_threshold, low_lobe, high_lobe):
    # Lobe of state q low: min(a, VDD - b); lobe of state q high: min(VDD - a, b)
    q_trace, qb_trace = traces(step(q_threshold), step(qb_threshold))
    window_q = butterfly.ramp(q_trace[0])
    window_qb = butterfly.ramp(qb_trace[1])
    first, second = butterfly.lobes((q_trace[0][window_q], q_trace[1][window_q]),
                                    (qb_trace[0][window_qb], qb_trace[1][window_qb]))
    assert first == pytest.approx(low_lobe, abs=1e-3)
    assert second == pytest.approx(high_lobe, abs=1e-3)
    assert butterfly.snm(q_trace, qb_trace) == pytest.approx(0.3, abs=1e-3)


def test_closed_eye_reads_zero():
    line = lambda x: VDD - x
    q_trace, qb_trace = traces(line, line)
    assert butterfly.snm(q_trace, qb_trace) == pytest.approx(0.0, abs=1e-3)


# SCRIPT
def write_case(folder, underdriven, full_swing):
    for code, curves in (("011", underdriven), ("000", full_swing)):
        q_trace, qb_trace = traces(*curves)
        write_trace(folder / f"read_{code}_q.txt", q_trace)
        write_trace(folder / f"read_{code}_qb.txt", qb_trace)


def test_script_prints_the_three_figures(tmp_path):
    write_case(tmp_path, (read_like, read_like), (step(0.3), step(0.5)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_mv"] == pytest.approx(1000 * 1.75 / 5.5, abs=1)
    assert values["full_snm_mv"] == pytest.approx(300, abs=1)
    assert values["gain_mv"] == pytest.approx(1000 * 1.75 / 5.5 - 300, abs=1)


def test_gain_is_negative_when_underdrive_hurts(tmp_path):
    write_case(tmp_path, (step(0.3), step(0.5)), (step(0.5), step(0.5)))
    values = figures(run_script(tmp_path).stdout)
    assert values["gain_mv"] == pytest.approx(-200, abs=1)


@pytest.mark.parametrize("damage", ["missing", "text", "no_columns", "short", "cut", "nan", "flat"])
def test_bad_input_fails_without_figures(tmp_path, damage):
    write_case(tmp_path, (read_like, read_like), (step(0.5), step(0.5)))
    target = tmp_path / "read_000_qb.txt"
    if damage == "missing":
        target.unlink()
    elif damage == "text":
        target.write_text("Error: no such vector\n")
    elif damage == "no_columns":
        lines = target.read_text().splitlines()
        lines[0] = " time              v(bl0)            v(blb0)"
        target.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        target.write_text("\n".join(target.read_text().splitlines()[:5]) + "\n")
    elif damage == "cut":
        lines = target.read_text().splitlines()
        target.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif damage == "nan":
        target.write_text(target.read_text().replace("1.0000000000e+00", "nan", 3))
    elif damage == "flat":
        write_trace(target, (np.full(200, 0.5), np.full(200, 0.5)))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "_mv" not in result.stdout
