#!/usr/bin/env python3
# Reset bench figures: the output error after two-clock reset phases and after a move in the wake

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from extract import settling, wrdata  # noqa: E402
from benches.conv_post import edges, one_rise, pd_release  # noqa: E402
from benches.holdpoint import parameter  # noqa: E402

VECTORS = ("vout", "vo", "vsum", "vin", "v(pd_s)", "v(rst_s)", "v(ready)", "v(xdut.rst_int)", "v(probe)")

# each output is read this long after RST falls (or READY rises), as the mean over the window
# that ends there, and must not move more than STILL peak to peak inside it
READ = 60e-9
WINDOW = 5e-9
STILL = 0.2e-3

# the long reset: at least LONG_MIN, with the summing-node difference moving less than
# LONG_DRIFT over its last LONG_TAIL, so that its references hold no leftover of the wake
LONG_MIN = 100e-9
LONG_TAIL = 20e-9
LONG_DRIFT = 10e-6

# each reset phase's own input move starts with its RST rising edge, within EDGE_TOLERANCE, and
# rst_int falls within RST_INT_DELAY of READY or of each RST fall
EDGE_TOLERANCE = 0.5e-9
RST_INT_DELAY = 3e-9

# the summing-node difference at an rst_int fall and the long-reset references are taken this
# long before the last sample of rst_int above VDD/2: the switches' own charge injection reaches
# the summing nodes while rst_int is still falling towards it (about 0.1 ns before it on the
# extracted core at ss_cold)
EDGE_LEAD = 0.3e-9

# the moves of the three reset phases after a short hold, in V differential, and how far a run's
# may be from them
MOVES = {"error_025_mv": 0.25, "error_050_mv": 0.5, "error_050n_mv": -0.5}
MOVE_TOLERANCE = 0.01

# one reset phase follows a hold of at least HOLD with the output at full scale, put there by an
# input change of HOLD_STEP either way, and its own move is HOLD_MOVE either way
HOLD = 1e-6
HOLD_STEP = 0.25
HOLD_MOVE = 0.5
HOLD_NAME = "error_hold_mv"
PHASES = len(MOVES) + 1

# the move before each reset phase must move the output by twice the input within this
GAIN_TOLERANCE = 0.1

# A_r probe: both differences are read over PROBE_WINDOW before the probe turns on and before it
# turns off, the probe must move the summing-node difference by PROBE_MIN, and neither difference
# may move more than PROBE_STILL of that step inside a window
PROBE_WINDOW = 10e-9
PROBE_MIN = 0.5e-3
PROBE_STILL = 0.02


def falls(t, signal, vdd, after):
    """Times of the falling edges of a logic signal after a given time, from its level against vdd/2."""
    high = (signal > vdd / 2).astype(float)
    return [start for start, sign in edges(t, high) if sign < 0 and start > after]


def read(t, v, when, what):
    """Mean of v over the window that ends at when, refused if v still moves there."""
    if when > t[-1]:
        raise SystemExit(f"the run ends at {t[-1] * 1e9:.1f} ns, before the read of {what} at {when * 1e9:.1f} ns")
    mean, ptp = settling.final_value(t, v, when, WINDOW)
    if ptp > STILL:
        raise SystemExit(f"the output still moves {ptp * 1e3:.3f} mV peak to peak at the read of {what} "
                         f"({when * 1e9:.1f} ns, limit {STILL * 1e3:g} mV)")
    return mean


def reset_gain(t, s, o, probe, start, end):
    """Reset-state gain A_r: the step of o over the step of s that the probe causes in [start, end)."""
    moves = edges(t, probe)
    if [sign for _, sign in moves] != [1.0, -1.0]:
        raise SystemExit(f"expected the A_r probe to turn on and off once, found {len(moves)} moves")
    on, off = moves[0][0], moves[1][0]
    if not start + PROBE_WINDOW <= on < off <= end:
        raise SystemExit("the A_r probe does not lie inside the long reset")

    # read both differences before the probe and at the end of it
    steps = []
    for name, v in (("summing-node", s), ("output", o)):
        before, spread_before = settling.final_value(t, v, on, PROBE_WINDOW)
        during, spread_during = settling.final_value(t, v, off, PROBE_WINDOW)
        steps.append((name, during - before, max(spread_before, spread_during)))
    (_, sum_step, _), (_, out_step, _) = steps
    if abs(sum_step) < PROBE_MIN:
        raise SystemExit(f"the A_r probe moved the summing-node difference by {sum_step * 1e3:.4f} mV, "
                         f"less than {PROBE_MIN * 1e3:g} mV")
    for name, _, spread in steps:
        if spread > PROBE_STILL * abs(sum_step):
            raise SystemExit(f"the {name} difference moves {spread * 1e3:.4f} mV inside an A_r probe window")
    print(f"reset: A_r probe moved the summing-node difference by {sum_step * 1e3:.3f} mV and OUTP - OUTN by "
          f"{out_step * 1e3:.3f} mV", file=sys.stderr)
    return out_step / sum_step


def figures(data, vdd):
    missing = [name for name in VECTORS if name not in data]
    if missing:
        raise SystemExit(f"the run has no {', '.join(missing)}")
    t = data["time"]
    vout = data["vout"]
    vin = data["vin"]

    # power-down release and READY
    release = pd_release(t, data["v(pd_s)"])
    ready = one_rise(t, data["v(ready)"], vdd, release, "READY")

    # RST: released before READY, then the long reset and four reset phases
    rst = edges(t, data["v(rst_s)"])
    count = 1 + 2 * (PHASES + 1)
    if len(rst) != count:
        raise SystemExit(f"expected {count} RST edges (the release, the long reset and {PHASES} reset phases), "
                         f"found {len(rst)}")
    if [sign for _, sign in rst] != [-1.0] + [1.0, -1.0] * (PHASES + 1):
        raise SystemExit("RST edges out of order: expected a release, then rising and falling edges in turn")
    if rst[0][0] > ready:
        raise SystemExit("RST falls after READY, so rst_int does not fall at READY")
    phases = [(rst[index][0], rst[index + 1][0]) for index in range(1, count, 2)]
    (long_rise, long_fall), short = phases[0], phases[1:]
    if long_fall - long_rise < LONG_MIN:
        raise SystemExit(f"the long reset lasts {(long_fall - long_rise) * 1e9:.1f} ns, "
                         f"less than {LONG_MIN * 1e9:g} ns")

    # rst_int falls at READY and after each RST fall
    expected = [ready] + [fall for _, fall in phases]
    cleared = falls(t, data["v(xdut.rst_int)"], vdd, release)
    if len(cleared) != len(expected):
        raise SystemExit(f"expected {len(expected)} rst_int falls after the power-down release, found {len(cleared)}")
    for cause, edge in zip(expected, cleared):
        if not 0 <= edge - cause <= RST_INT_DELAY:
            raise SystemExit(f"rst_int falls at {edge * 1e9:.2f} ns, not within {RST_INT_DELAY * 1e9:g} ns "
                             f"after {cause * 1e9:.2f} ns")

    # input moves: one in the wake, then one before and one at each reset phase
    moves = [start for start, _ in edges(t, vin)]
    if len(moves) != 1 + 2 * PHASES:
        raise SystemExit(f"expected {1 + 2 * PHASES} input moves (one in the wake, then one before and one at "
                         f"each of {PHASES} reset phases), found {len(moves)}")
    wake = moves[0]
    if not release < wake < ready:
        raise SystemExit("the first input move is not inside the wake")

    # the wake read and the reference read after the long reset
    if ready + READ > long_rise:
        raise SystemExit("the long reset starts before the wake read")
    wake_level = read(t, vout, ready + READ, "the wake")
    reference = read(t, vout, long_fall + READ, "the reference")
    _, drift = settling.final_value(t, data["vsum"], cleared[1] - EDGE_LEAD, LONG_TAIL)
    if drift > LONG_DRIFT:
        raise SystemExit(f"the summing-node difference still moves {drift * 1e3:.4f} mV over the last "
                         f"{LONG_TAIL * 1e9:g} ns of the long reset (limit {LONG_DRIFT * 1e3:g} mV)")
    sum_ref, _ = settling.final_value(t, data["vsum"], cleared[1] - EDGE_LEAD, WINDOW)
    out_ref, _ = settling.final_value(t, data["vo"], cleared[1] - EDGE_LEAD, WINDOW)

    # find the one reset phase after a full-scale hold
    holds = [rise - moves[1 + 2 * index] for index, (rise, _) in enumerate(short)]
    held = [index for index, hold in enumerate(holds) if hold >= HOLD - EDGE_TOLERANCE]
    if len(held) != 1:
        raise SystemExit(f"expected one reset phase after a hold of at least {HOLD * 1e9:g} ns, found {len(held)} "
                         f"(holds of {', '.join(f'{hold * 1e9:.0f}' for hold in holds)} ns)")

    # each reset phase: the move before it, its own move, and the read after it
    errors = {}
    previous, previous_level = long_fall + READ, reference
    for index, (rise, fall) in enumerate(short):
        before, at = moves[1 + 2 * index], moves[2 + 2 * index]
        if not previous < before < rise - WINDOW:
            raise SystemExit(f"the move before reset phase {index + 1} is not between the read before it and "
                             f"its RST edge")
        if abs(at - rise) > EDGE_TOLERANCE:
            raise SystemExit(f"the input moves at {at * 1e9:.2f} ns, not with the RST rising edge of reset phase "
                             f"{index + 1} at {rise * 1e9:.2f} ns")
        settled = read(t, vout, rise, f"the output before reset phase {index + 1}")
        step = float(np.interp(rise, t, vin)) - float(np.interp(previous, t, vin))
        if step == 0 or abs((settled - previous_level) / (2 * step) - 1) > GAIN_TOLERANCE:
            raise SystemExit(f"the move before reset phase {index + 1} moved the output by "
                             f"{settled - previous_level:+.4f} V for an input change of {step:+.4f} V, "
                             f"not twice that within {GAIN_TOLERANCE:.0%}")
        change = float(np.interp(fall, t, vin)) - float(np.interp(rise, t, vin))
        if index in held:
            if abs(abs(step) - HOLD_STEP) > MOVE_TOLERANCE or abs(abs(change) - HOLD_MOVE) > MOVE_TOLERANCE:
                raise SystemExit(f"reset phase {index + 1} follows an input change of {step:+.4f} V and moves the "
                                 f"input by {change:+.4f} V; the phase after the hold must follow a change of "
                                 f"+-{HOLD_STEP:g} V and move it by +-{HOLD_MOVE:g} V")
            name = HOLD_NAME
        else:
            names = [name for name, size in MOVES.items() if abs(change - size) <= MOVE_TOLERANCE]
            if len(names) != 1 or names[0] in errors:
                raise SystemExit(f"reset phase {index + 1} moves the input by {change:+.4f} V; the phases after a "
                                 f"short hold must move it by {', '.join(f'{size:+g}' for size in MOVES.values())} "
                                 f"V, once each")
            name = names[0]
        level = read(t, vout, fall + READ, f"reset phase {index + 1}")
        errors[name] = (level - reference) * 1e3
        previous, previous_level = fall + READ, level

    # summing-node difference at every rst_int fall but the long reset's, which is the reference
    sums = [float(np.interp(edge - EDGE_LEAD, t, data["vsum"])) - sum_ref for edge in [cleared[0]] + cleared[2:]]
    a_r = reset_gain(t, data["vsum"], data["vo"], data["v(probe)"], long_rise, long_fall - LONG_TAIL)
    print(f"reset: reference output {reference * 1e3:.4f} mV, summing-node difference "
          f"{sum_ref * 1e3:.4f} mV and output difference {out_ref * 1e3:.4f} mV at the end of the long reset",
          file=sys.stderr)

    values = {"reset_error_mv": max(errors.values(), key=abs)}
    values.update((name, errors[name]) for name in [*MOVES, HOLD_NAME])
    values.update({
        "wake_error_mv": (wake_level - reference) * 1e3,
        "wake_move_ns": (ready - wake) * 1e9,
        "sum_edge_mv": max(sums, key=abs) * 1e3,
        "a_r": a_r,
    })
    return values


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = parameter("vdd")
    print(f"reset: reading {run / 'reset.dat'}", file=sys.stderr)
    for name, value in figures(wrdata.read(run / "reset.dat"), vdd).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
