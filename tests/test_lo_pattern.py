import itertools

import numpy as np
import pytest

from measure import lo_pattern as lp

VDD = 1.2
PERIOD = 1 / 3e9
STEP = 1e-12
EDGE = 30e-12


# RING MODEL

def test_every_state_reaches_the_rotation_within_five_clocks():
    worst = max(lp.clocks_to_rotation(state) for state in itertools.product((0, 1), repeat=6))
    assert worst == 5


def test_correct_rotation_is_kept():
    assert lp.clocks_to_rotation((1, 1, 0, 0, 0, 0)) == 0


def test_wrong_tap_never_holds_the_rotation():
    starts = [lp.clocks_to_rotation(state, taps=(1, 2, 4)) for state in itertools.product((0, 1), repeat=6)]
    assert starts == [None] * 64


def test_rotation_index():
    assert lp.rotation_index([2, 3]) == 2
    assert lp.rotation_index([0, 5]) == 5
    assert lp.rotation_index([5, 0]) == 5
    assert lp.rotation_index([1, 3]) is None
    assert lp.rotation_index([1]) is None


# SYNTHETIC RUNS

def ramp(t, times, rising):
    """0..1 level that steps at each time with a linear edge of EDGE."""
    level = np.zeros_like(t) if rising else np.ones_like(t)
    for when in times:
        part = np.clip((t - when) / EDGE + 0.5, 0, 1)
        level = level + part if rising else level - part
    return level


def write_run(path, states, release_cycle=3, delay=0.3, fall_extra=None, rise_extra=None, drop=None):
    """A run whose outputs show states[n] (set of active phases) from clock edge n plus delay periods."""
    cycles = len(states)
    t = np.arange(0, (cycles + 2) * PERIOD, STEP)
    edges = PERIOD / 2 + PERIOD * np.arange(cycles + 2)
    clock = np.zeros_like(t)
    for e in edges:
        clock += np.clip((t - e) / EDGE + 0.5, 0, 1) - np.clip((t - e - PERIOD / 2) / EDGE + 0.5, 0, 1)
    if release_cycle is None:
        rst = np.full_like(t, VDD)
    else:
        release = edges[release_cycle] - 0.5 * PERIOD
        rst = VDD * np.clip(0.5 - (t - release) / 100e-12, 0, 1)
    columns = {"time": t, "v(clkp)": VDD * clock, "v(rst)": rst, "v(vdd)": np.full_like(t, VDD)}
    for k in range(6):
        level = np.ones_like(t)
        for n, active in enumerate(states):
            start = edges[n] + delay * PERIOD
            on = k in active
            before = k in states[n - 1] if n else False
            if on and not before:
                level -= np.clip((t - start - (fall_extra or {}).get(k, 0)) / EDGE + 0.5, 0, 1)
            if before and not on:
                level += np.clip((t - start - (rise_extra or {}).get(k, 0)) / EDGE + 0.5, 0, 1)
        columns[f"v(out{k})"] = VDD * level
    names = [name for name in columns if name != drop]
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.6e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def rotation(first, count, start=0):
    return [{(start + n) % 6, (start + n + 1) % 6} for n in range(first, first + count)]


def measure(path):
    return lp.measure(lp.read_table(path))


def test_counts_cycles_from_release_to_a_held_pattern(tmp_path):
    states = [set(range(6))] * 7 + rotation(0, 30)
    figures = measure(write_run(tmp_path / "run.txt", states, release_cycle=3))
    assert figures["cycles"] == 4


def test_count_scales_with_the_late_start(tmp_path):
    states = [set()] * 12 + rotation(0, 30)
    figures = measure(write_run(tmp_path / "run.txt", states, release_cycle=3))
    assert figures["cycles"] == 9


def test_reverse_rotation_is_not_correct(tmp_path):
    states = [{(6 - n) % 6, (7 - n) % 6} for n in range(40)]
    figures = measure(write_run(tmp_path / "run.txt", states))
    assert figures == {"cycles": lp.NOT_REACHED}


def test_a_break_restarts_the_count(tmp_path):
    states = rotation(0, 10) + [{0, 1, 2}] + rotation(0, 30)
    figures = measure(write_run(tmp_path / "run.txt", states, release_cycle=2))
    assert figures["cycles"] == 9


def test_duty_edges_and_skew(tmp_path):
    states = rotation(0, 40)
    figures = measure(write_run(tmp_path / "run.txt", states, release_cycle=1))
    assert figures["duty_min_pct"] == pytest.approx(100 / 3, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(100 / 3, abs=0.05)
    assert figures["out_fall_ps"] == pytest.approx(0.8 * EDGE * 1e12, abs=1.5)
    assert figures["out_rise_ps"] == pytest.approx(0.8 * EDGE * 1e12, abs=1.5)
    assert figures["skew_ps"] < 1


@pytest.mark.parametrize("late", [1, 4])
def test_skew_takes_the_spread_whichever_phase_is_late(tmp_path, late):
    states = rotation(0, 40)
    path = write_run(tmp_path / "run.txt", states, release_cycle=1, fall_extra={late: 8e-12})
    figures = measure(path)
    assert figures["skew_ps"] == pytest.approx(8, abs=1)
    longest = 100 * (2 * PERIOD - 8e-12) / (6 * PERIOD)
    assert figures["duty_min_pct"] == pytest.approx(longest, abs=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lp.read_table(tmp_path / "none.txt")


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", rotation(0, 30), drop="v(out3)")
    with pytest.raises(ValueError, match="v\\(out3\\)"):
        lp.read_table(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(clkp)\n0 0\n1e-12 nan?\n2e-12 0\n")
    with pytest.raises(ValueError):
        lp.read_table(path)


def test_reset_never_released_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", rotation(0, 30), release_cycle=None)
    with pytest.raises(ValueError, match="reset"):
        measure(path)
