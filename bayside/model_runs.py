"""Block runs for the real-number model's parameters."""

import argparse
import math
import resource
import sys

import numpy as np

from . import eye, macro, model_fit, model_sim, prbs, spice, trim

CODE = trim.MID
CODES = trim.CODES
SWING = macro.DATA_SWING
EDGE = prbs.EDGE
# prbs.sp launches its data 245 ps after the pattern's own bit edges at 10 GHz
LAUNCH = 245e-12

# Each stream repeats single bits and pairs of both values, so that the window holds
# eight edges of each retimed stream.
PATTERN = ((1, 1, 0, 1, 0, 0), (1, 0, 0, 1, 1, 0))

# The divider and the latches have switched for 1.5 ns before the window opens, and the
# record runs on for 0.25 ns, so that the last edges in the window are whole.
TIMING_START = 1.5e-9
TIMING_END = 3.75e-9
TIMING_STOP = 4e-9

STEP_RISE = 200e-12
STEP_WIDTH = 900e-12
STEP_STOP = 2e-9
FIT_START = 100e-12
SWEEP_POINTS = 241

NAMES = list(model_sim.PARAMETERS)

# nets of sel2 and drv at the top level, whose coils and route loads the chain run copies
CHAIN_NETS = {"sop", "son", "outp", "outn", "lsop", "lson", "lpdp", "lpdn", "loutp", "loutn"}
COILS = {"lsop", "lson", "lpdp", "lpdn", "loutp", "loutn"}


def supplies(code, prefix=""):
    """Supply, reference, the swing code at mid-scale and the trim code."""
    return [
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vdata vdata 0 {vdd}",
        "iref vdd iref 100u",
        f".nodeset v(iref)=0.8 v({prefix}vbn)=0.42 v({prefix}vbns)=0.57",
        *macro.code_sources(code),
    ]


def control(analysis, names, table):
    lines = [".control", analysis, "set wr_singlescale", "set wr_vecnames"]
    lines += [f"let {name} = {expression}" for name, expression in names.items()]
    return lines + [f"wrdata {table} {' '.join(names)}", ".endc"]


class RunError(RuntimeError):
    """A block run gives no parameter: the bench fails."""


# Timing run

def timing_deck(rate_hz, table):
    period = 1 / rate_hz
    count = math.ceil(TIMING_STOP * rate_hz / 2) + 2
    data0, data1 = ([stream[index % len(stream)] for index in range(count)] for stream in PATTERN)
    width = period / 2 - EDGE
    lines = [*supplies(CODE, "xdut."), f".param tlaunch={LAUNCH * period / prbs.UI:.6g}"]

    # clock at the rate, first rise crossing at 20 ps
    lines += [f"vckp ckp_src vdata pulse(-{SWING} 0 10p {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
              f"vckn ckn_src vdata pulse(0 -{SWING} 10p {EDGE:g} {EDGE:g} {width:.6g} {period:.6g})",
              "rckp ckp_src ckp 50", "rckn ckn_src ckn 50"]

    # data at half the rate through 50 ohm
    for name, bits in (("d0", data0), ("d1", data1)):
        lines.append(prbs.source(f"v{name}p", f"{name}p_src", "vdata", prbs.pwl(bits, 2 * period)).strip())
        lines.append(prbs.source(f"v{name}n", f"{name}n_src", "vdata", prbs.pwl(bits, 2 * period, inverted=True)).strip())
        lines += [f"r{name}p {name}p_src {name}p 50", f"r{name}n {name}n_src {name}n 50"]

    # macro and the prbs bench's loads
    lines += ["xdut vdd vss ckp ckn d0p d0n d1p d1n outp outn iref sw0 sw1 sw2 t0 t1 t2 t3 t4 dckp dckn bayside_mux",
              "rlinep outp vdd 50", "rlinen outn vdd 50", "cloadp outp 0 200f", "cloadn outn 0 200f",
              "cdckp dckp 0 50f", "cdckn dckn 0 50f", macro.DIVIDER_PHASE.read_text().strip()]

    lines += [".option method=gear reltol=1e-4", f".tran 0.5p {TIMING_STOP:g}",
              ".save v(ckp_src) v(ckn_src) v(xdut.mp) v(xdut.mn) v(xdut.q2p) v(xdut.q2n) v(xdut.q5p) v(xdut.q5n)"]
    names = {"ck": "v(ckp_src)-v(ckn_src)", "mp": "v(xdut.mp)", "mn": "v(xdut.mn)", "q2p": "v(xdut.q2p)",
             "q2n": "v(xdut.q2n)", "q5p": "v(xdut.q5p)", "q5n": "v(xdut.q5n)"}
    return "\n".join(lines + control("run", names, table)) + "\n", list(names)


def timing_record(table, rate_hz, start=TIMING_START, stop=TIMING_END):
    """Divider, landing and data figures of the timing run's table."""
    period = 1 / rate_hz
    time = table["time"]
    edges, signs = eye.crossings(time, table["ck"])
    select = table["mp"] - table["mn"]
    found = {"rate_hz": rate_hz} | model_fit.divider(time, select, edges[signs > 0], period, start, stop)
    if not found["divides"]:
        return found | {"retimes": 0}, None
    data0, data1 = table["q2p"] - table["q2n"], table["q5p"] - table["q5n"]

    # A latch path that can't keep up lands its data outside the half period, or not once per
    # M period. Ideal retiming can't stand for that, so the rate is reported as not retimed.
    try:
        found["d0_landing"], found["d1_landing"] = model_fit.landings(time, select, data0, data1, period, start, stop)
    except model_fit.RetimeError as error:
        print(f"no retiming at {rate_hz / 1e9:g} GHz: {error}", file=sys.stderr)
        return found | {"retimes": 0}, None
    found["retimes"] = 1
    swings, edges = zip(*(model_fit.swing_and_edge(time, wave, start, stop) for wave in (data0, data1)))
    found["data_swing"], found["data_edge"] = float(np.mean(swings)), float(np.mean(edges))
    levels = {"m": model_fit.single_ended(time, table["mp"], table["mn"], start, stop),
              "q2": model_fit.single_ended(time, table["q2p"], table["q2n"], start, stop)}
    return found, levels


def timing_parameters(setting, rate_hz):
    """Timing figures at the rate, and the single-ended levels of M and Q2 (None where M does not divide)."""
    name = f"model_timing_{rate_hz / 1e9:g}g"
    deck, names = timing_deck(rate_hz, f"{name}.txt")
    setting.run(deck, setting.vdd, setting.temp, name)
    return timing_record(eye.read_table(setting.folder / f"{name}.txt", names), rate_hz)


# Chain run

def top_loads():
    """sel2's and drv's coils and route loads from the top level, each coil fed through an ammeter."""
    lines, ammeters = [], []
    for line in (spice.ROOT / "cells/bayside_mux.sp").read_text().split("\n"):
        words = line.split("$", 1)[0].split()
        if len(words) < 4 or not words[0].lower().startswith("x"):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model not in ("coil", "cparasitic") or not CHAIN_NETS & set(nodes) or not set(nodes) <= CHAIN_NETS | {"vdd", "vss"}:
            continue
        if model == "coil":
            net = nodes[1]
            words[1] = f"vdd_{net}"
            ammeters.append(net)
            lines.append(f"vam{net} vdd vdd_{net} 0")
        lines.append(" ".join(words))
    if set(ammeters) != COILS:
        raise RunError(f"the top level gives the coils {sorted(ammeters)}, not {sorted(COILS)}")
    return lines


def chain_common(code):
    return [*supplies(code), "xbias vdd vss iref sw0 sw1 sw2 vbn vbns vbnl bias",
            "xdrv vdd vss sop son outp outn vbn vbns lpdp lpdn loutp loutn drv",
            "xdac vdd vss t0 t1 t2 t3 t4 dacp dacn vbn dac",
            "vdacp outp dacp 0", "vdacn outn dacn 0", *top_loads(),
            "vlinep vdd linep 0", "vlinen vdd linen 0", "rlinep linep outp 50", "rlinen linen outn 50",
            "cloadp outp 0 200f", "cloadn outn 0 200f", ".option method=gear reltol=1e-4"]


def chain_deck(levels, vdd, prefix):
    """sel2, drv and dac: operating point, DC sweeps, a step on A and the offsets of every code."""
    m, q2 = levels["m"], levels["q2"]
    m_mid = (m["plus_high"] + m["plus_low"] + m["minus_high"] + m["minus_low"]) / 4
    m_low = m["plus_low"] - m["minus_low"]
    data_mid = (q2["plus_high"] + q2["plus_low"] + q2["minus_high"] + q2["minus_low"]) / 4
    one, zero = q2["plus_high"] - q2["minus_high"], q2["plus_low"] - q2["minus_low"]
    if not (m_low < 0 and zero < 0 < one):
        raise RunError(f"M's low level {m_low:.4f} V or Q2's levels {one:.4f} and {zero:.4f} V have the wrong sign")
    data_wide, select_wide = 2 * max(one, -zero), 2 * abs(m_low)
    lines = chain_common(CODE)

    # select held so that A is taken, B held at zero
    lines += [f"vm m 0 {m_low:.6g}", f"bsp sp 0 v = {m_mid:.6g} + v(m)/2", f"bsn sn 0 v = {m_mid:.6g} - v(m)/2",
              f"vx x 0 dc {one:.6g} pulse({zero:.6g} {one:.6g} {STEP_RISE - EDGE / 2:g} {EDGE:g} {EDGE:g} "
              f"{STEP_WIDTH - EDGE:g} {2 * STEP_STOP:g})",
              f"bap ap_src 0 v = {data_mid:.6g} + v(x)/2", f"ban an_src 0 v = {data_mid:.6g} - v(x)/2",
              f"vheldp bp_src 0 {data_mid + zero / 2:.6g}", f"vheldn bn_src 0 {data_mid - zero / 2:.6g}",
              "rap ap_src ap 50", "ran an_src an 50", "rbp bp_src bp 50", "rbn bn_src bn 50",
              "xsel vdd vss ap an bp bn sp sn sop son lsop lson vbnl sel2"]
    ammeters = " ".join(f"i(vam{net})" for net in sorted(COILS))
    lines += [f".save v(vdd) v(ap) v(an) v(sp) v(sn) v(sop) v(son) v(xdrv.pdp) v(xdrv.pdn) v(outp) v(outn) "
              f"{ammeters} i(vlinep) i(vlinen) i(vdacp) i(vdacn)"]

    # tail currents at the operating point, A at one
    lines += [".control", "op",
              "let sel_i = i(vamlsop) + i(vamlson)", "let pre_i = i(vamlpdp) + i(vamlpdn)",
              "let out_i = i(vamloutp) + i(vamloutn) + i(vlinep) + i(vlinen) - i(vdacp) - i(vdacn)",
              "let sop_mid = (v(sop) + v(son))/2", "print sel_i pre_i out_i sop_mid",
              "set wr_singlescale", "set wr_vecnames"]

    # data transfer of sel2
    step = 2 * data_wide / (SWEEP_POINTS - 1)
    lines += [f"dc vx {-data_wide:.6g} {data_wide:.6g} {step:.6g}", "let a = v(ap) - v(an)", "let so = v(sop) - v(son)",
              f"wrdata {prefix}_data.txt a so"]

    # select transfer, A at one and B at zero
    step = 2 * select_wide / (SWEEP_POINTS - 1)
    lines += [f"alter vx dc = {one:.6g}", f"dc vm {-select_wide:.6g} {select_wide:.6g} {step:.6g}",
              "let sel = v(sp) - v(sn)", "let so = v(sop) - v(son)", f"wrdata {prefix}_select.txt sel so",
              f"alter vm dc = {m_low:.6g}"]

    # step on A at code 16
    lines += [f"tran 0.5p {STEP_STOP:g}", "let a = v(ap) - v(an)", "let so = v(sop) - v(son)",
              "let pd = v(xdrv.pdp) - v(xdrv.pdn)", "let out = v(outp) - v(outn)", f"wrdata {prefix}_step.txt a so pd out"]

    # offset of every code, the data held at one and at zero
    # Each op makes a new plot, which hides the vectors of the last, so the loop runs on a
    # shell variable and every level is printed as soon as it is found.
    levels_of = [f"let level{bit} = {vdd:g}*(floor($code/{2 ** bit}) - 2*floor($code/{2 ** (bit + 1)}))" for bit in range(5)]
    lines += [f"foreach code {' '.join(str(code) for code in range(CODES))}", *levels_of,
              *(f"alter vt{bit} dc = $&level{bit}" for bit in range(5)),
              f"alter vx dc = {one:.6g}", "op", "let high_$code = v(outp) - v(outn)", "print high_$code",
              f"alter vx dc = {zero:.6g}", "op", "let low_$code = v(outp) - v(outn)", "print low_$code",
              "end", ".endc"]
    return "\n".join(lines) + "\n", {"one": one, "zero": zero, "select": m_low}


def driver_deck(input_mid, wide, prefix):
    """drv and dac with the predriver's input driven directly over a wide sweep."""
    lines = chain_common(CODE)
    step = 2 * wide / (SWEEP_POINTS - 1)
    lines += ["vx x 0 0", f"bsop sop 0 v = {input_mid:.6g} + v(x)/2", f"bson son 0 v = {input_mid:.6g} - v(x)/2",
              ".save v(sop) v(son) v(xdrv.pdp) v(xdrv.pdn) v(outp) v(outn)"]
    names = {"x": "v(sop) - v(son)", "pd": "v(xdrv.pdp) - v(xdrv.pdn)", "out": "v(outp) - v(outn)"}
    return "\n".join(lines + control(f"dc vx {-wide:.6g} {wide:.6g} {step:.6g}", names, f"{prefix}_driver.txt")) + "\n"


def read(setting, path, names):
    path = setting.folder / path
    if not path.is_file():
        raise RunError(f"no table {path}")
    return model_fit.parse_table(path.read_text(), names)


def printed(log, names):
    found = spice.values(log)
    if missing := [name for name in names if name not in found]:
        raise RunError(f"the chain run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def chain_parameters(setting, levels, name="model_chain"):
    """Stage currents, limiters, select gain, peaked loads and the offset of every trim code."""
    deck, held_at = chain_deck(levels, setting.vdd, name)
    log = setting.run(deck, setting.vdd, setting.temp, name)
    point = printed(log, ["sel_i", "pre_i", "out_i", "sop_mid"])
    codes = range(CODES)
    held = printed(log, [f"{kind}_{code}" for kind in ("high", "low") for code in codes])
    for code in codes:
        if not held[f"high_{code}"] > 0 > held[f"low_{code}"]:
            raise RunError(f"the held output does not follow the data at code {code}")

    # select gain, then sel2's own limiter with B's share taken out
    sweep = read(setting, f"{name}_select.txt", ["sel", "so"])
    found = {"sel_select_gain": model_fit.select_gain(sweep["sel"], sweep["so"])}
    weight = model_fit.select_weight(found["sel_select_gain"], held_at["select"])
    sweep = read(setting, f"{name}_data.txt", ["a", "so"])
    sel = model_fit.limiter_fit(sweep["a"], model_fit.unmixed(sweep["a"], sweep["so"], weight, held_at["zero"]))

    # predriver and output stage, driven past saturation
    wide = 3 * sel["swing"]
    setting.run(driver_deck(point["sop_mid"], wide, name), setting.vdd, setting.temp, f"{name}_driver")
    sweep = read(setting, f"{name}_driver.txt", ["x", "pd", "out"])
    pre = model_fit.limiter_fit(sweep["x"], sweep["pd"])
    out = model_fit.limiter_fit(sweep["pd"], sweep["out"])

    # peaked loads
    step = read(setting, f"{name}_step.txt", ["a", "so", "pd", "out"])
    time = step["scale"]
    stop = time[-1]
    mixes = {"sel": (weight, held_at["zero"]), "pre": (1.0, 0.0), "out": (1.0, 0.0)}
    for stage, fitted, source, target in (("sel", sel, "a", "so"), ("pre", pre, "so", "pd"), ("out", out, "pd", "out")):
        current = point[f"{stage}_i"]
        if not current > 0:
            raise RunError(f"the {stage} stage draws no current: {current}")
        load = model_fit.load_fit(time, step[source], step[target], fitted["gain"], fitted["swing"], FIT_START, stop,
                                  *mixes[stage])
        print(f"{stage}: gain {fitted['gain']:.3f}, swing {fitted['swing'] * 1e3:.1f} mV, "
              f"limiter {fitted['rms'] * 1e3:.2f} mV rms, load {load['rms'] * 1e3:.2f} mV rms", file=sys.stderr)
        found |= {f"{stage}_i": current, f"{stage}_r": fitted["swing"] / current, f"{stage}_gain": fitted["gain"],
                  f"{stage}_tz": load["tz"], f"{stage}_rc": load["rc"], f"{stage}_lc": load["lc"]}
    found["trim_code"] = CODE
    found |= {f"offset_{code}": (held[f"high_{code}"] + held[f"low_{code}"]) / 2 for code in codes}

    # report the mean that the model's own chain makes of the held data, which the offsets also hold
    ends = []
    for value in (held_at["one"], held_at["zero"]):
        level = weight * model_fit.limiter(value, sel["gain"], sel["swing"]) + (1 - weight) * model_fit.limiter(
            held_at["zero"], sel["gain"], sel["swing"])
        for fitted in (pre, out):
            level = model_fit.limiter(level, fitted["gain"], fitted["swing"])
        ends.append(float(level))
    print(f"held output of the model's chain: {ends[0] * 1e3:.2f} and {ends[1] * 1e3:.2f} mV, mean "
          f"{(ends[0] + ends[1]) / 2 * 1e3:.2f} mV; of the transistors at code {CODE}: {held[f'high_{CODE}'] * 1e3:.2f} "
          f"and {held[f'low_{CODE}'] * 1e3:.2f} mV", file=sys.stderr)
    return found


def block_parameters(setting, rate_hz):
    """Every parameter of the model at the rate, and whether the latches retime there.

    Where M does not divide, or the latches do not retime, only rate_hz, divides and retimes.
    """
    found, levels = timing_parameters(setting, rate_hz)
    if not found["divides"] or not found["retimes"]:
        return {name: found[name] for name in (*NAMES, "retimes") if name in found}
    found |= chain_parameters(setting, levels)
    if missing := [name for name in NAMES if name not in found]:
        raise RunError(f"no value for {', '.join(missing)}")
    for name in NAMES:
        if not math.isfinite(found[name]):
            raise RunError(f"{name} is not finite: {found[name]}")
    return {name: found[name] for name in NAMES} | {"retimes": 1}


def main():
    parser = argparse.ArgumentParser(description="block runs and fits of the real-number model's parameters")
    parser.add_argument("--rate", type=float, default=10e9, help="clock rate in Hz")
    args = parser.parse_args()
    try:
        setting = macro.Setting()
        print(f"block runs at {args.rate / 1e9:g} GHz, {setting.vdd} V, {setting.temp} C", file=sys.stderr)
        found = block_parameters(setting, args.rate)
    except (spice.SimulationError, eye.MeasureError, RunError) as error:
        print(f"model runs failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if name in ("divides", "trim_code") else f"{name} = {value:.9g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
