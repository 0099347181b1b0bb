# ----------------------------------------------------------------------------
# ring.py             Stages to detection and fine LSB of the ring bench
# ----------------------------------------------------------------------------
"""Reads the waveforms that benches/ring.sp writes and prints the fine LSB
and the codes of its conversions:

    python3 benches/ring.py --inputs 0 0.1 ... --starts 2 11 ... [--wave FILE]

Inputs and slot starts are in ns, one slot for each input. FILE defaults to
$SIGNOFF_DIR/ring_wave.txt.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

TAPS = 32
REQUIRED = ("time", "v(done)", "low", "high")


class BadRun(Exception):
    pass


class Missed(BadRun):
    """A slot in which the ring never completed."""


@dataclass
class Conversion:
    input_ps: float
    stages: int
    detect: int
    done_ns: float


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def read_wave(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BadRun("empty waveform file")
    names = lines[0]
    wanted = list(REQUIRED) + [f"v(xring.tap{k})" for k in range(TAPS)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise BadRun(f"waveform file lacks {', '.join(missing[:4])}")
    columns = {name: [] for name in wanted}
    index = {name: names.index(name) for name in wanted}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BadRun(f"line {number} has {len(row)} fields, expected {len(names)}")
        try:
            for name in wanted:
                columns[name].append(float(row[index[name]]))
        except ValueError as error:
            raise BadRun(f"unreadable number on line {number}") from error
    if len(columns["time"]) < 2:
        raise BadRun("waveform file holds fewer than two points")
    return columns


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] - level, values[i] - level
        if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return found


def sample_bits(wave, when):
    """The 32 samples at a time, from their packed low and high halves."""
    time = wave["time"]
    for i, t in enumerate(time):
        if t >= when:
            low, high = wave["low"][i], wave["high"][i]
            break
    else:
        raise BadRun(f"no waveform at {when * 1e9:.3f} ns")
    if not (0 <= low < 65536 and 0 <= high < 65536) or low % 1 or high % 1:
        raise BadRun(f"sample bits {low}, {high} are not whole 16-bit numbers")
    return int(low) | int(high) << 16


def first_detect(bits):
    """Lowest j with sample j set and sample j-1 clear, cyclic."""
    for j in range(TAPS):
        if bits >> j & 1 and not bits >> ((j - 1) % TAPS) & 1:
            return j
    return None


def convert(wave, level, input_ps, start, end):
    """Stages that the trailing edge passed until the first flip-flop fired."""
    time = wave["time"]
    done = [t for t in crossings(time, wave["v(done)"], level, True) if start <= t < end]
    if not done:
        raise Missed(f"no done in the slot of the {input_ps:g} ps input")

    # Decode as the sequencer does: the first set sample after a clear one
    bits = sample_bits(wave, done[0])
    detect = first_detect(bits)
    if detect is None:
        raise BadRun(f"done rose with no sample set for the {input_ps:g} ps input")

    # Flip-flop j is clocked by the trailing edge at tap j
    falls = {k: [t for t in crossings(time, wave[f"v(xring.tap{k})"], level, False)
                 if start <= t < done[0]] for k in range(TAPS)}
    if not falls[detect]:
        raise BadRun(f"tap {detect} never fell before detection of the {input_ps:g} ps input")
    clock = falls[detect][-1]
    stages = sum(1 for k in range(TAPS) for t in falls[k] if t <= clock)
    return Conversion(input_ps, stages, detect, done[0] * 1e9)


# ----------------------------------------------------------------------------
# Line fit
# ----------------------------------------------------------------------------

def fit_lsb(conversions):
    """Least-squares input = offset + lsb * stages over the conversions that
    cleared the first lap; returns lsb, offset and the worst distance of any
    conversion from that line, in LSB."""
    used = [c for c in conversions if c.stages > TAPS]
    if len(used) < 3:
        raise BadRun(f"only {len(used)} conversions cleared the first lap, three are needed")
    count = len(used)
    mean_s = sum(c.stages for c in used) / count
    mean_t = sum(c.input_ps for c in used) / count
    spread = sum((c.stages - mean_s) ** 2 for c in used)
    if spread == 0:
        raise BadRun("every conversion took the same number of stages")
    lsb = sum((c.stages - mean_s) * (c.input_ps - mean_t) for c in used) / spread
    if lsb == 0:
        raise BadRun("the inputs do not move the stage count")
    offset = mean_t - lsb * mean_s
    worst = max(abs(c.stages - (c.input_ps - offset) / lsb) for c in conversions)
    return lsb, offset, worst


# ----------------------------------------------------------------------------
# Ring timing
# ----------------------------------------------------------------------------

def slot_edges(wave, level, start, end):
    time = wave["time"]
    rises = {k: [t for t in crossings(time, wave[f"v(xring.tap{k})"], level, True) if start <= t < end]
             for k in range(TAPS)}
    falls0 = [t for t in crossings(time, wave["v(xring.tap0)"], level, False) if start <= t < end]
    return rises, falls0


def tap_delays(rises):
    """Leading-edge tap-to-tap delays of the first pass, tap 0 closing the loop."""
    if any(not rises[k] for k in range(TAPS)) or len(rises[0]) < 2:
        return None
    delays = [(rises[0][1] - rises[TAPS - 1][0]) * 1e12]
    delays += [(rises[k][0] - rises[k - 1][0]) * 1e12 for k in range(1, TAPS)]
    return delays


def tap0_widths(rises, falls0):
    """Pulse width at tap 0 on each pass, until the pulse is lost."""
    widths = []
    for rise in rises[0]:
        later = [t for t in falls0 if t > rise]
        if not later:
            break
        widths.append((later[0] - rise) * 1e12)
    return widths


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--inputs", type=float, nargs="+", required=True)
    parser.add_argument("--starts", type=float, nargs="+", required=True)
    parser.add_argument("--wave")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    if len(args.inputs) != len(args.starts):
        print("ring.py: one slot start is needed for each input", file=sys.stderr)
        return 2
    if any(b <= a for a, b in zip(args.starts, args.starts[1:])):
        print("ring.py: slot starts must rise", file=sys.stderr)
        return 2
    wave_path = args.wave or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ring_wave.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "0") or 0)
    if vdd <= 0:
        print("ring.py: supply unknown (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2

    try:
        wave = read_wave(Path(wave_path).read_text())
        ends = args.starts[1:] + [wave["time"][-1] * 1e9 + 1]
        conversions, missed, stops = [], [], []
        for t, s, e in zip(args.inputs, args.starts, ends):
            try:
                conversions.append(convert(wave, vdd / 2, t * 1e3, s * 1e-9, e * 1e-9))
                stops.append(conversions[-1].done_ns * 1e-9)
            except Missed as error:
                missed.append(str(error))
                stops.append(wave["time"][-1])

        # A pulse is followed until its own done, or to the end of the run
        # where it never completes and so runs on through the later slots.
        order = sorted(range(len(args.inputs)), key=lambda i: -args.inputs[i])
        edges = [slot_edges(wave, vdd / 2, args.starts[i] * 1e-9, stops[i]) for i in order]
        delays = next((d for d in (tap_delays(r) for r, _ in edges) if d), None)
        if delays is None:
            raise BadRun("no input made a whole pass of the ring")
        stage = sum(delays) / TAPS
        # Laps 1 to 3 of the widest input that makes four passes of tap 0;
        # a pulse that grows may fill the ring sooner, and then the input
        # with the most passes gives what laps it has, two passes at least.
        passes = [tap0_widths(*e) for e in edges]
        widths = next((w for w in passes if len(w) >= 4), max(passes, key=len))
        if len(widths) < 2:
            raise BadRun("no input made two passes of tap 0")
        rises, falls0 = edges[0]
        gaps = [r - f for f in falls0[:1] for r in rises[0][1:2]]
        gap = gaps[0] * 1e12 / stage if gaps else 0.0
        shrinks = [(widths[n] - widths[n + 1]) / TAPS for n in range(min(3, len(widths) - 1))]
        try:
            lsb, offset, worst = fit_lsb(conversions)
        except BadRun as error:
            if not missed:
                raise
            lsb, offset, worst = None, None, None
            fit_error = str(error)
    except (OSError, BadRun) as error:
        print(f"ring.py: {error}", file=sys.stderr)
        return 1

    for c in conversions:
        print(f"conversion input_ps={c.input_ps:g} stages={c.stages} detect={c.detect} "
              f"done_ns={c.done_ns:.3f}")
    for reason in missed:
        print(f"missed: {reason}")
    print(f"missed_conversions = {len(missed)}")
    for k, delay in enumerate(delays):
        print(f"delay{k}_ps = {delay:.4g}")
    print(f"stage_ps = {stage:.4g}")
    print(f"delay_spread_ps = {max(delays) - min(delays):.4g}")
    for n, shrink in enumerate(shrinks, start=1):
        print(f"shrink{n}_ps = {shrink:.4g}")
    mean_shrink = sum(shrinks) / len(shrinks)
    if len(shrinks) < 3:
        print(f"note: tap 0 saw {len(widths)} passes, so no lap spread is formed")
    elif mean_shrink > 0:
        print(f"lap_spread_pct = {(max(shrinks) - min(shrinks)) / mean_shrink * 100:.4g}")
    if not gaps:
        print("note: the widest pulse never left a gap at tap 0")
    print(f"gap_stages = {gap:.4g}")
    if lsb is None:
        # A ring that never completes still has a shrink per stage. Lap 1 is
        # used because a growing pulse may fill the ring in a later lap.
        print(f"note: {fit_error}; lsb_ps is the shrink per stage of lap 1")
        print(f"lsb_ps = {shrinks[0]:.4g}")
        return 0
    print(f"lsb_ps = {lsb:.4g}")
    print(f"ratio = {stage / lsb:.4g}")
    print(f"line_error_lsb = {worst:.4g}")
    zero = min(conversions, key=lambda c: c.input_ps)
    if zero.input_ps == min(args.inputs):
        print(f"zero_code = {zero.stages - 1}")
    print(f"offset_stages = {-offset / stage:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
