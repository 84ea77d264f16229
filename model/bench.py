#!/usr/bin/env python3
# Model bench against one transistor step

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import holdpoint  # noqa: E402
from benches.conv_post import edges  # noqa: E402
from benches.loop_post import loop_gain  # noqa: E402
from benches.noise_post import SPOT, density_at  # noqa: E402
from extract import settling, wrdata  # noqa: E402
from model import amplifier, fit, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"

# Cin over Cf by unit count
GAIN = 2.0
# the transistor gain must be near G for the comparison to mean anything
GAIN_TOLERANCE = 0.05
# the form whose error is the model_agreement row and whose parameters are saved
# The pair's curve gave the smallest error at the worst corner of the four forms on the
# extracted core with the class-AB sinks (33.0 % at ss_cold, against 34.7 % with the zero).
FORM = "curve"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run the bench through signoff")
    return value


def transistor_steps(data):
    """Settling of the two full steps and the input levels, from the step deck's output."""
    t = data["time"]
    vin = data["vin"]
    starts = [start for start, _ in edges(t, vin)]
    if len(starts) != 3:
        raise SystemExit(f"expected 3 input steps in the transistor run, found {len(starts)}")
    windows = list(zip(starts, starts[1:] + [starts[-1] + (starts[-1] - starts[-2])]))
    report = settling.settle_steps(t, data["vout"], windows)
    levels = [float(np.interp(start + (end - start) / 2, t, vin)) for start, end in windows]

    # check the gain of each full step
    full = report.steps[1:]
    for previous, result, before, after in zip(report.steps, full, levels, levels[1:]):
        gain = (result.final - previous.final) / (after - before)
        if abs(gain / GAIN - 1) > GAIN_TOLERANCE:
            raise SystemExit(f"transistor step {result.index} has a gain of {gain:.4f}, not {GAIN:g}")
    return full, levels


def main():
    run = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    tedge = float(environment("SIGNOFF_TEDGE"))

    # loop gain at the hold point
    print(f"model {corner}: loop gain at the hold point", file=sys.stderr)
    folder = run / "loop"
    spice.run(BENCHES / "loop.sp", folder, header, netlist, ["op.txt", "dm_v.dat", "dm_i.dat", "cm_v.dat", "cm_i.dat"])
    hold = holdpoint.require(folder / "op.txt")
    freq, voltage, T = loop_gain(folder, "dm")
    measured_loop = fit.loop(freq, T, voltage["vdr"], voltage["vgate"])

    # input noise at the hold point
    print(f"model {corner}: input noise", file=sys.stderr)
    folder = run / "noise"
    spice.run(BENCHES / "noise.sp", folder, header, netlist, ["op.txt", "noise.dat"])
    holdpoint.require(folder / "op.txt")
    data = wrdata.read(folder / "noise.dat")
    noise = density_at(data["frequency"], np.real(data["inoise_spectrum"]), SPOT)

    # open-loop slew, both ways
    print(f"model {corner}: slew", file=sys.stderr)
    folder = run / "slew"
    rise, fall = spice.run(MODEL / "slew.sp", folder, header, netlist, ["slew_rise.dat", "slew_fall.dat"])
    rates = []
    for path, sign in ((rise, 1), (fall, -1)):
        data = wrdata.read(path)
        rates.append(fit.slew_rate(data["time"], data["vout"], data["v(drive)"], sign))

    # one transistor step on the SAR load
    print(f"model {corner}: transistor steps", file=sys.stderr)
    folder = run / "step"
    (path,) = spice.run(MODEL / "step.sp", folder, header, netlist, ["step.dat"])
    steps, levels = transistor_steps(wrdata.read(path))

    # the pair's large-signal curve
    print(f"model {corner}: pair curve", file=sys.stderr)
    folder = run / "curve"
    (path,) = spice.run(MODEL / "curve.sp", folder, header, netlist, ["curve.dat"])
    data = wrdata.read(path)
    curve, pair_gm, pair_current = fit.pair_curve(data["vgate"], data["ipair"])

    # fit every form and run the same steps on each
    zero_loop = fit.loop(freq, T, voltage["vdr"], voltage["vgate"], zero=True)
    twopole = amplifier.Parameters(
        gain=GAIN,
        beta=measured_loop.beta,
        a0=measured_loop.a0,
        f_p1=measured_loop.f_p1,
        f_p2=measured_loop.f_p2,
        slew=min(rates),
        offset=hold["output_dm"] / measured_loop.a0,
        noise=noise,
    )
    zero = dataclasses.replace(twopole, f_p1=zero_loop.f_p1, f_p2=zero_loop.f_p2, f_z=zero_loop.f_z)
    if zero_loop.f_z is None:
        print(f"model {corner}: the fit band holds no zero, so the zero form has two poles here", file=sys.stderr)
    forms = {
        "twopole": twopole,
        "curve": dataclasses.replace(twopole, curve=curve),
        "zero": zero,
        "curve_zero": dataclasses.replace(zero, curve=curve),
    }
    transistor_times = [result.settling_time for result in steps]
    times = {}
    for name, parameters in forms.items():
        predicted = []
        for result, before, after in zip(steps, levels, levels[1:]):
            time = amplifier.settling_time(parameters, GAIN * before, GAIN * after, edge=tedge)
            predicted.append(time)
            print(
                f"model {corner}: {name}, step {before:+.3f} to {after:+.3f} V, model {time * 1e9:.3f} ns, "
                f"transistors {result.settling_time * 1e9:.3f} ns", file=sys.stderr,
            )
        times[name] = amplifier.agreement(predicted, transistor_times)

    # save the parameters of every form, the row's as parameters.json
    source = {
        "loop": "benches/loop.sp at the hold point", "noise": "benches/noise.sp at 1 MHz",
        "slew": "model/slew.sp, the slower of both ways", "gain": "Cin / Cf by unit count",
        "curve": "model/curve.sp, the pair's odd current against its gate difference",
        "zero": "benches/loop.sp, fitted with both poles over the same band"
        + ("" if zero_loop.f_z is not None else ", which holds none"),
    }
    for name, parameters in forms.items():
        amplifier.save(parameters, run / f"parameters_{name}.json", corner, source)
    parameters = forms[FORM]
    amplifier.save(parameters, run / "parameters.json", corner, source)
    model_time, transistor_time, error = times[FORM]
    f_u, margin = amplifier.crossover(parameters)

    # report
    values = {
        "settle_error_pct": error,
        "model_settle_ns": model_time * 1e9,
        "transistor_settle_ns": transistor_time * 1e9,
        "a0_db": 20 * np.log10(parameters.a0),
        "beta": parameters.beta,
        "fu_mhz": f_u / 1e6,
        "pm_deg": margin,
        "fp2_mhz": parameters.f_p2 / 1e6,
        "slew_v_us": parameters.slew / 1e6,
        "offset_uv": parameters.offset * 1e6,
        "noise_nv": parameters.noise * 1e9,
        "output_noise_uv": amplifier.output_noise(parameters) * 1e6,
        "gain_error_ppm": amplifier.static_error(parameters) * 1e6,
        "zero_in_band": float(zero.f_z is not None),
        "fp1_zero_khz": zero.f_p1 / 1e3,
        "fp2_zero_mhz": zero.f_p2 / 1e6,
        "pair_gm_ms": pair_gm * 1e3,
        "pair_current_ua": pair_current * 1e6,
    }
    if zero.f_z is not None:
        values["fz_mhz"] = zero.f_z / 1e6
    for name, (form_time, _, form_error) in times.items():
        values[f"settle_error_{name}_pct"] = form_error
        values[f"model_settle_{name}_ns"] = form_time * 1e9
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, amplifier.ModelError, settling.SettlingError, wrdata.WrdataError) as error:
        raise SystemExit(f"model: {error}") from None
