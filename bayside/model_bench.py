"""Real-number model of the macro at the bench's corner."""

import sys

import numpy as np

from . import eye, macro, model_runs, model_sim, prbs, spice

RATE = 10e9
RATE_FAST = 12.5e9
LATENCY = 3
SHORT_BITS = 2 * 127
LONG_BITS = 32767 + 40
# The loads start at rest on the first bits, so the record opens 20 UI in.
OPEN_UI = 20
STEP = 1e-12
# folded traces kept for make eye-model: the last bits of the long record, 2 UI each
FOLDED_BITS = 4000


def measure(record, params, serial):
    """Eye of a model record with the project's eye code, folded on the model's own M."""
    ui = 1 / params["rate_hz"]
    time = record["time"]
    edges, triggers = eye.select_edges(time, record["m"], params["tck0"], ui, settle=params["tck0"], parity=0)
    return eye.eye(time, record["out"], edges, triggers, serial, start=params["tck0"] + OPEN_UI * ui, ui=ui, latency=LATENCY)


def folded(record, found, params, count=FOLDED_BITS):
    """The last compared UIs as traces over 2 UI, centred on the eye's sampling instant."""
    ui = 1 / params["rate_hz"]
    starts = found["starts"][-count:] + found["phase"] - ui
    grid = np.arange(0, 2 * ui, STEP)
    traces = np.interp(starts[:, None] + grid[None, :], record["time"], record["out"])
    return grid, traces.astype(np.float32)


def rate_eye(found, eye_of):
    """Eye in mV at the rate of a block run's parameters: eye_of(parameters), in volts, where div2
    divides and the latches retime in the block run, and 0 where they do not.

    Ideal retiming can't stand for a divider or latch that fails at the rate, so the eye is taken
    as closed there.
    """
    if not found["divides"] or not found["retimes"]:
        print(f"div2 does not divide {found['rate_hz'] / 1e9:g} GHz, or the latches do not retime it, in the "
              "block run, so the eye is 0", file=sys.stderr)
        return 0.0
    return eye_of({name: value for name, value in found.items() if name != "retimes"}) * 1e3


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}")
    print(f"model {name.removesuffix('_mv').removesuffix('_ps')}: {value:.4g} {unit}".rstrip(), file=sys.stderr)


def main():
    try:
        setting = macro.Setting()
        folder = setting.folder / "model"
        print(f"building the model in {folder}", file=sys.stderr)
        binary = model_sim.build(folder)

        print("block runs and fits at 10 GHz", file=sys.stderr)
        params = model_runs.block_parameters(setting, RATE)
        if not params["divides"] or not params.pop("retimes"):
            raise model_runs.RunError("div2 does not divide 10 GHz, or the latches do not retime, in the block run")
        model_sim.write_params(setting.folder / "params_10g.txt", params)

        print("PRBS7 at 10 Gb/s", file=sys.stderr)
        short = prbs.prbs7(SHORT_BITS)
        found = measure(model_sim.run(binary, folder, params, short, STEP), params, short)
        report("eye_mv", found["eye"] * 1e3, "mV")
        report("bit_errors", found["errors"])

        print("PRBS15 at 10 Gb/s", file=sys.stderr)
        long = prbs.prbs15(LONG_BITS)
        record = model_sim.run(binary, folder, params, long, STEP)
        found = measure(record, params, long)
        grid, traces = folded(record, found, params)
        np.savez_compressed(setting.folder / "eye_long.npz", time=grid, traces=traces, eye=found["eye"])
        del record
        report("eye_long_mv", found["eye"] * 1e3, "mV")
        report("bits_long", found["bits"])
        report("bit_errors_long", found["errors"])

        print("block runs and fits at 12.5 GHz", file=sys.stderr)
        fast = model_runs.block_parameters(setting, RATE_FAST)

        def short_eye(params):
            model_sim.write_params(setting.folder / "params_12g5.txt", params)
            print("PRBS7 at 12.5 Gb/s", file=sys.stderr)
            return measure(model_sim.run(binary, folder, params, short, STEP), params, short)["eye"]

        report("eye_12g5_mv", rate_eye(fast, short_eye), "mV")
        report("divides_12g5", fast["divides"])
        report("retimes_12g5", fast["retimes"])
    except (spice.SimulationError, eye.MeasureError, model_sim.ModelError, model_runs.RunError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
