# ----------------------------------------------------------------------------
# test_mismatch.py    Tests of the mismatch bench's measurement script
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from printed import figures, write_columns

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mismatch.py"
VDD = 1.8
TAPS = 32
FLIP_FLOPS = 24
STAGE = 160e-12
EDGE = 30e-12
STEP = 2e-12


# ----------------------------------------------------------------------------
# Synthetic seed
# ----------------------------------------------------------------------------
# The leading edge takes STAGE per stage and the trailing edge STAGE less
# the stage's shrink. The injected pulse is sixteen stages plus `margin`.

def pattern(k):
    return (9.0 + (k % 4 - 1.5)) * 1e-12


def edge_times(shrinks, margin):
    lead = [2e-9 + k * STAGE for k in range(TAPS)]
    width = 16 * STAGE + margin - shrinks[0]
    widths = [width]
    for k in range(1, TAPS):
        widths.append(widths[-1] - shrinks[k])
    edges = {"inj_lead": lead[0] - STAGE, "inj_trail": lead[0] - STAGE + 16 * STAGE + margin}
    for k in range(TAPS):
        edges[f"lead_{k}"] = lead[k]
        edges[f"trail_{k}"] = lead[k] + widths[k]
    edges["lead_again"] = lead[-1] + STAGE
    edges["trail_again"] = edges["lead_again"] + widths[-1] - shrinks[0]
    return edges


def ramp(t, at, rising):
    share = max(0.0, min(1.0, (t - at) / EDGE + 0.5))
    return VDD * (share if rising else 1 - share)


def write_table(path, names, rows):
    write_columns(path, ["time"] + names, rows)


def write_seed(folder, shrinks=None, margin=50e-12, code=5, flip=20.3, edges_text=None):
    shrinks = shrinks or [pattern(k) for k in range(TAPS)]
    edges = edge_times(shrinks, margin)
    if edges_text is None:
        edges_text = "* edge times\n" + "".join(f"{name} = {value:.10e}\n" for name, value in edges.items())
    (folder / "mismatch_edges.txt").write_text(edges_text)

    # flip-flop j fires 50 ps after its clock from `code` on; flip-flop 0 also
    # fires on its second clock, which must not count
    end = edges["trail_again"] + 0.2e-9
    time = [i * STEP for i in range(int(end / STEP))]
    falls = {j: edges[f"trail_{j}"] + 50e-12 for j in range(code, FLIP_FLOPS)}
    falls.setdefault(0, edges["trail_again"] + 50e-12)
    rows = [[t] + [ramp(t, falls[j], False) if j in falls else VDD for j in range(FLIP_FLOPS)]
            for t in time]
    write_table(folder / "mismatch_detect.txt", [f"v(q{j})" for j in range(FLIP_FLOPS)], rows)

    # DFF1: data 2 ps after the clock, 1.5 ps later each cycle; the data wins
    # below `flip` ps, and the losing sense node stays high
    period = 0.25e-9
    rows = []
    cycles = [(1.6e-9 + n * period, (2 + 1.5 * n) * 1e-12) for n in range(30)]
    for t in [i * STEP for i in range(int((cycles[-1][0] + period) / STEP))]:
        n = max(0, min(len(cycles) - 1, int((t - 1.6e-9 + period / 2) // period)))
        clock_at, offset = cycles[n]
        clock = ramp(t, clock_at, True) if t < clock_at + period / 2 else ramp(t, clock_at + period / 2, False)
        data = ramp(t, clock_at + offset, True) if t < clock_at + period / 2 else ramp(t, clock_at + period / 2, False)
        won = offset * 1e12 < flip
        fall = ramp(t, clock_at + 60e-12, False) if t < clock_at + period / 2 else VDD
        rows.append([t, clock, data, fall if won else VDD, VDD if won else fall])
    write_table(folder / "mismatch_dff1.txt",
                ["v(coarse0)", "v(stop_c)", "v(xhand.xdff1.outn)", "v(xhand.xdff1.outp)"], rows)
    return edges


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def seed_figures(folder, *options):
    result = run(*options, "--dir", folder, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seed")
    write_seed(folder)
    return {**seed_figures(folder), **seed_figures(folder, "--dff1")}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_stage_shrinks(nominal):
    for k in range(TAPS):
        assert nominal[f"shrink{k}"] == pytest.approx(pattern(k) * 1e12, abs=1e-3)
    assert nominal["lsb_ps"] == pytest.approx(9.0, abs=1e-3)
    # 7.5, 8.5, 9.5 and 10.5 ps, eight times each
    assert nominal["shrink_sigma_pct"] == pytest.approx((40 / 31) ** 0.5 / 9 * 100, rel=1e-3)
    assert nominal["shrink_min_ps"] == pytest.approx(7.5, abs=1e-3)
    assert nominal["shrink_max_ps"] == pytest.approx(10.5, abs=1e-3)
    assert nominal["stage_ps"] == pytest.approx(160.0, abs=1e-3)


def test_offset_and_codes(nominal):
    assert nominal["offset_ps"] == pytest.approx(50.0, abs=1e-3)
    assert nominal["offset_lsb"] == pytest.approx(50.0 / 9.0, abs=1e-3)
    assert nominal["zero_code"] == 5
    assert nominal["flip_ps"] == pytest.approx(20.75, abs=0.1)
    assert nominal["flip_bracket_ps"] == pytest.approx(1.5, abs=0.1)


def test_twice_the_shrink_and_a_negative_margin(tmp_path):
    write_seed(tmp_path, shrinks=[2 * pattern(k) for k in range(TAPS)], margin=-50e-12, code=0)
    values = seed_figures(tmp_path)
    assert values["lsb_ps"] == pytest.approx(18.0, abs=1e-3)
    assert values["shrink_sigma_pct"] == pytest.approx((40 / 31) ** 0.5 / 9 * 100, rel=1e-3)
    assert values["offset_ps"] == pytest.approx(-50.0, abs=1e-3)
    assert values["offset_lsb"] == pytest.approx(-50.0 / 18.0, abs=1e-3)
    assert values["zero_code"] == 0


def test_later_flip(tmp_path):
    write_seed(tmp_path, flip=35.3, code=12)
    assert seed_figures(tmp_path, "--dff1")["flip_ps"] == pytest.approx(35.75, abs=0.1)
    assert seed_figures(tmp_path)["zero_code"] == 12


def test_growing_pulse_fails(tmp_path):
    write_seed(tmp_path, shrinks=[-pattern(k) for k in range(TAPS)])
    result = run("--dir", tmp_path, "--vdd", VDD)
    assert result.returncode == 1
    assert "grows" in result.stderr


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def edges_without(line_start):
    text = "".join(f"{name} = {value:.10e}\n" for name, value in edge_times([pattern(k) for k in range(TAPS)], 50e-12).items())
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(line_start))


@pytest.mark.parametrize("text, says", [
    (edges_without("lead_5 "), "lacks lead_5"),
    (edges_without("lead_5 ") + "lead_5 = \n", "no number for lead_5"),
    (edges_without("") + "stopped at the edge\n", "not 'name = value'"),
    ("", "lacks"),
])
def test_bad_edge_file_fails(tmp_path, text, says):
    write_seed(tmp_path, edges_text=text)
    result = run("--dir", tmp_path, "--vdd", VDD)
    assert result.returncode == 1
    assert says in result.stderr


@pytest.mark.parametrize("name, options", [("mismatch_edges.txt", []), ("mismatch_detect.txt", []),
                                           ("mismatch_dff1.txt", ["--dff1"])])
def test_missing_file_fails(tmp_path, name, options):
    write_seed(tmp_path)
    (tmp_path / name).unlink()
    assert run(*options, "--dir", tmp_path, "--vdd", VDD).returncode == 1


def test_truncated_waveform_fails(tmp_path):
    write_seed(tmp_path)
    path = tmp_path / "mismatch_detect.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    result = run("--dir", tmp_path, "--vdd", VDD)
    assert result.returncode == 1
    assert "fields" in result.stderr


def test_no_flip_flop_fires(tmp_path):
    write_seed(tmp_path, code=FLIP_FLOPS)
    result = run("--dir", tmp_path, "--vdd", VDD)
    assert result.returncode == 1
    assert "fired" in result.stderr


def test_sweep_with_one_outcome_fails(tmp_path):
    write_seed(tmp_path, flip=100.0)
    result = run("--dff1", "--dir", tmp_path, "--vdd", VDD)
    assert result.returncode == 1
    assert "both outcomes" in result.stderr


def test_unknown_supply_fails(tmp_path):
    write_seed(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 2


# ----------------------------------------------------------------------------
# Summary over seeds
# ----------------------------------------------------------------------------

RING_NAMES = ["lsb_ps", "shrink_sigma_pct", "shrink_min_ps", "shrink_max_ps",
              "offset_ps", "offset_lsb", "zero_code"]


def write_runs(folder, corner, seeds):
    """Post logs of both benches under folder/mismatch and folder/mismatch_dff1."""
    for bench, names in (("mismatch", RING_NAMES), ("mismatch_dff1", ["flip_ps"])):
        for n, values in enumerate(seeds, start=1):
            run_folder = folder / bench / f"{corner}_sample_{n}"
            run_folder.mkdir(parents=True)
            (run_folder / "post.log").write_text("".join(f"{name} = {values[name]}\n" for name in names))
    return [folder / "mismatch", folder / "mismatch_dff1"]


def summary_rows(output):
    rows = {}
    for line in output.splitlines()[1:]:
        corner, name, seeds, mean, sigma, bad = line.split()
        rows[corner, name] = (int(seeds), float(mean), float(sigma), float(bad))
    return rows


def seeds_of(sigmas, codes, flips):
    return [dict(zip(RING_NAMES + ["flip_ps"], [9.0, sigma, 7.0, 11.0, 40.0, 4.4, code, flip]))
            for sigma, code, flip in zip(sigmas, codes, flips)]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_seed(tmp_path, order):
    seeds = seeds_of([12.0, 31.0, 18.0], [7, 3, 11], [30.0, 31.0, 38.0])[::order]
    result = run("--summary", *write_runs(tmp_path, "tt", seeds))
    assert result.returncode == 0, result.stderr
    rows = summary_rows(result.stdout)
    assert rows["tt", "shrink_sigma_pct"][0] == 3
    assert rows["tt", "shrink_sigma_pct"][1] == pytest.approx(61.0 / 3, abs=0.01)
    assert rows["tt", "shrink_sigma_pct"][3] == 31.0
    assert rows["tt", "zero_code"][3] == 3
    assert rows["tt", "zero_code"][1:3] == pytest.approx((7.0, 4.0), abs=1e-3)
    assert rows["tt", "flip_ps"][3] == 38.0


def test_summary_keeps_corners_apart(tmp_path):
    folders = write_runs(tmp_path / "a", "tt", seeds_of([10.0, 12.0], [7, 8], [30.0, 31.0]))
    folders += write_runs(tmp_path / "b", "ss_hot", seeds_of([20.0, 22.0], [9, 10], [40.0, 41.0]))
    rows = summary_rows(run("--summary", *folders).stdout)
    assert rows["tt", "shrink_sigma_pct"][1] == pytest.approx(11.0)
    assert rows["ss_hot", "shrink_sigma_pct"][1] == pytest.approx(21.0)


def test_summary_of_a_garbled_seed_fails(tmp_path):
    folders = write_runs(tmp_path, "tt", seeds_of([10.0, 12.0], [7, 8], [30.0, 31.0]))
    log = tmp_path / "mismatch" / "tt_sample_2" / "post.log"
    log.write_text(log.read_text().replace("zero_code = 8", "zero_code = eight"))
    assert run("--summary", *folders).returncode == 1
    log.write_text(log.read_text().replace("zero_code = eight\n", ""))
    assert run("--summary", *folders).returncode == 1
    log.unlink()
    assert run("--summary", *folders).returncode == 1
