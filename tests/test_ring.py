# ----------------------------------------------------------------------------
# test_ring.py        Tests of the ring bench's measurement script
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from printed import figures, write_columns

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ring.py"
VDD = 1.8
TAPS = 32
EDGE = 30e-12


# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------
# The trailing edge moves one stage every `stage` seconds and the leading
# edge `lsb` later per stage, so the width shrinks by lsb at each stage.
# Flip-flop j fires on the trailing edge at tap j once the width is below
# `threshold`, and done follows 0.1 ns later.

def ideal_ring(inputs, starts, stage, lsb, offset, threshold, step=5e-12):
    edges = {k: [] for k in range(TAPS)}
    done, fires = [], []
    for t_in, start in zip(inputs, starts):
        trail = start + t_in + 16 * (stage + lsb) + offset
        lead = start
        width = trail - lead
        for n in range(12 * TAPS):
            k = n % TAPS
            lead_k = lead + (n + 1) * (stage + lsb)
            trail_k = trail + (n + 1) * stage
            width = trail_k - lead_k
            edges[k].append((lead_k, trail_k))
            if width < threshold:
                # the next flip-flop resolves almost as soon, as in the ring
                fires.append((trail_k + 0.05e-9, k))
                fires.append((trail_k + 0.08e-9, (k + 1) % TAPS))
                done.append(trail_k + 0.1e-9)
                break
    end = max(done + [pair[1] for k in edges for pair in edges[k]]) + 2e-9
    time = [i * step for i in range(int(end / step))]

    def level(t, pairs):
        for rise, fall in pairs:
            if rise - EDGE / 2 <= t <= fall + EDGE / 2:
                up = min(1.0, (t - rise + EDGE / 2) / EDGE)
                down = min(1.0, (fall + EDGE / 2 - t) / EDGE)
                return VDD * max(0.0, min(up, down))
        return 0.0

    def ramp(t, at):
        return max(0.0, min(1.0, (t - at) / EDGE + 0.5))

    rows = []
    for t in time:
        bits = 0
        for at, k in fires:
            end_at = min(d for d in done if d > at)
            if ramp(t, at) * (1 - ramp(t, end_at + 1e-9)) > 0.5:
                bits |= 1 << k
        done_v = sum(VDD * ramp(t, d) * (1 - ramp(t, d + 1e-9)) for d in done)
        taps = [level(t, edges[k]) for k in range(TAPS)]
        rows.append([t, done_v, bits & 0xFFFF, bits >> 16] + taps)
    return rows


def write_wave(path, rows, names=None):
    names = names or (["time", "v(done)", "low", "high"]
                      + [f"v(xring.tap{k})" for k in range(TAPS)])
    write_columns(path, names, rows)


def run(wave, inputs, starts):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--wave", str(wave), "--vdd", str(VDD),
         "--inputs", *map(str, inputs), "--starts", *map(str, starts)],
        capture_output=True, text=True)


INPUTS = [0.0, 0.5, 1.0, 1.5]
STARTS = [1.0, 20.0, 45.0, 75.0]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    path = tmp_path_factory.mktemp("ring") / "wave.txt"
    write_wave(path, ideal_ring([t * 1e-9 for t in INPUTS], [s * 1e-9 for s in STARTS],
                                stage=150e-12, lsb=10e-12, offset=80e-12, threshold=16.25 * 150e-12))
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_lsb_of_ideal_ring(nominal):
    result = run(nominal, INPUTS, STARTS)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lsb_ps"] == pytest.approx(10.0, rel=0.02)
    assert values["stage_ps"] == pytest.approx(160.0, rel=0.01)
    assert values["line_error_lsb"] < 1.0
    assert values["missed_conversions"] == 0
    for lap in (1, 2, 3):
        assert values[f"shrink{lap}_ps"] == pytest.approx(10.0, abs=0.3)


def test_twice_the_lsb_is_seen(tmp_path):
    # wider inputs, so the widest still makes four passes of tap 0
    inputs, starts = [0.0, 1.0, 2.5, 4.0], [1.0, 25.0, 60.0, 110.0]
    path = tmp_path / "wave.txt"
    write_wave(path, ideal_ring([t * 1e-9 for t in inputs], [s * 1e-9 for s in starts],
                                stage=150e-12, lsb=20e-12, offset=80e-12, threshold=16.25 * 150e-12))
    values = figures(run(path, inputs, starts).stdout)
    assert values["lsb_ps"] == pytest.approx(20.0, rel=0.02)


def test_growing_pulse_gives_negative_shrink(tmp_path):
    # Only the widest input is simulated; it never completes
    rows = ideal_ring([1.5e-9], [1e-9], stage=150e-12, lsb=-10e-12, offset=80e-12,
                      threshold=0.0)
    path = tmp_path / "wave.txt"
    write_wave(path, rows)
    result = run(path, [1.5], [1.0])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["missed_conversions"] == 1
    assert values["lsb_ps"] == pytest.approx(-10.0, abs=0.5)
    assert values["lsb_ps"] == pytest.approx(values["shrink1_ps"])


def filled_ring(path, laps):
    """A pulse that grows by 20 ps a stage until, `laps` laps of the leading
    edge after its start, every tap is held high, as in a ring with its
    stacks swapped."""
    rows = ideal_ring([1.5e-9], [1e-9], stage=150e-12, lsb=-20e-12, offset=80e-12,
                      threshold=0.0)
    fill = 1e-9 + laps * TAPS * 130e-12 + 1.7e-9
    for row in rows:
        if row[0] > fill:
            row[4:] = [VDD] * TAPS
    write_wave(path, rows)
    return run(path, [1.5], [1.0])


def test_ring_filled_after_three_laps(tmp_path):
    result = filled_ring(tmp_path / "wave.txt", laps=3)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "lap_spread_pct" not in values
    assert "shrink3_ps" not in values
    assert values["lsb_ps"] == pytest.approx(-20.0, abs=1.0)


def test_ring_filled_after_one_lap_fails(tmp_path):
    # tap 0 sees the pulse only once, so no shrink can be formed
    assert filled_ring(tmp_path / "wave.txt", laps=1).returncode != 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", INPUTS, STARTS)
    assert result.returncode != 0


def test_missing_column_fails(tmp_path, nominal):
    lines = nominal.read_text().splitlines()
    names = lines[0].split()
    keep = [i for i, name in enumerate(names) if name != "v(xring.tap7)"]
    text = [" ".join(row.split()[i] for i in keep) for row in lines]
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(text) + "\n")
    assert run(path, INPUTS, STARTS).returncode != 0


def test_garbled_line_fails(tmp_path, nominal):
    lines = nominal.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 3)
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    assert run(path, INPUTS, STARTS).returncode != 0


def test_mismatched_slots_fail(nominal):
    assert run(nominal, INPUTS, STARTS[:-1]).returncode != 0
