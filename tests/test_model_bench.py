# ----------------------------------------------------------------------------
# test_model_bench.py  Compression windows and model pins of the model bench
# ----------------------------------------------------------------------------
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

GAINS = (2.70, 2.64, 2.49)


def compression_run(moves=(), stop=None):
    """The output of the compression run with the given gain at every level.

    moves holds (level index, time after the level's start, dB) steps of the
    gain within a level.
    """
    steps = [(number * bench.LEVEL_TIME, level) for number, level in enumerate(bench.LEVELS)]
    stop = stop or bench.LEVEL_TIME * len(steps)
    times = np.arange(round(stop / bench.STEP) + 1) * bench.STEP
    amplitude = np.zeros_like(times)
    for (start, level), gain in zip(steps, GAINS):
        inside = (times >= start) & (times < start + bench.LEVEL_TIME)
        amplitude[inside] = level * gain
    for number, after, change in moves:
        start = steps[number][0]
        later = (times >= start + after) & (times < start + bench.LEVEL_TIME)
        amplitude[later] *= 10 ** (change / 20)
    return times, amplitude * np.sin(2 * math.pi * bench.F0 * times + 0.3), steps


def test_held_levels_give_their_gains():
    times, samples, steps = compression_run()
    assert bench.level_gains(times, samples, steps) == pytest.approx(GAINS, rel=1e-6)


def test_levels_are_held_long_enough_for_the_bias():
    assert bench.LEVEL_TIME >= 40e-9


def test_gain_is_read_at_the_end_of_the_hold():
    times, samples, steps = compression_run(moves=[(2, 0.7 * bench.LEVEL_TIME, 0.05)])
    gains = bench.level_gains(times, samples, steps)
    assert gains[2] == pytest.approx(GAINS[2] * 10 ** (0.05 / 20), rel=1e-6)
    assert gains[:2] == pytest.approx(GAINS[:2], rel=1e-6)


def test_gain_moving_before_half_the_hold_is_settled():
    times, samples, steps = compression_run(moves=[(1, 0.3 * bench.LEVEL_TIME, -0.3)])
    gains = bench.level_gains(times, samples, steps)
    assert gains[1] == pytest.approx(GAINS[1] * 10 ** (-0.3 / 20), rel=1e-6)


@pytest.mark.parametrize("change", [0.15, -0.15])
def test_gain_moving_after_half_the_hold_fails(change):
    times, samples, steps = compression_run(moves=[(2, 0.6 * bench.LEVEL_TIME, change)])
    with pytest.raises(SystemExit):
        bench.level_gains(times, samples, steps)


def test_run_cut_short_fails():
    times, samples, steps = compression_run(stop=2.5 * bench.LEVEL_TIME)
    with pytest.raises(SystemExit):
        bench.level_gains(times, samples, steps)


def test_garbled_sample_fails():
    times, samples, steps = compression_run()
    samples[-10] = float("nan")
    with pytest.raises(SystemExit):
        bench.level_gains(times, samples, steps)


# ----------------------------------------------------------------------------
# Model pins
# ----------------------------------------------------------------------------
def test_model_pins_are_the_modules():
    text = (Path(__file__).resolve().parents[1] / "model" / "sopla.va").read_text()
    ports = re.search(r"^module\s+sopla\s*\(([^)]*)\)", text, re.M).group(1)
    assert tuple(name.strip() for name in ports.split(",")) == bench.MODEL_PINS


def test_model_line_wires_every_pin():
    assert bench.model_line(rfin="rfsrc") == (
        "NDUT  rfsrc rfout vdda vssa vddb vssb vssi vssl 0 vext vcal det_rf det_ref sopla_fit code=4\n")
    assert bench.model_line(board="vssa").split()[9] == "vssa"


def test_model_line_with_an_unknown_pin_fails():
    with pytest.raises(SystemExit):
        bench.model_line(vss="0")
