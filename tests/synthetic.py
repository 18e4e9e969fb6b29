"""Synthetic records with known answers for the measurement tests."""

import numpy as np

from bayside import prbs

STEP = 0.25e-12


def ramps(time, moments, signs, amplitude, edge):
    """-amplitude until the first moment, then a linear ramp of 20 to 80% time edge at each moment."""
    full = edge / 0.6
    value = np.full_like(time, -amplitude if signs[0] > 0 else amplitude)
    for moment, sign in zip(moments, signs):
        value += 2 * amplitude * sign * np.clip((time - moment + full / 2) / full, 0, 1)
    return value


def select_signal(time, tck0=prbs.TCK0, ui=prbs.UI, delay=30e-12, odd=False):
    """M as a square wave that rises after even clock edges (after odd ones when odd)."""
    passed = np.floor((time - tck0 - delay) / ui).astype(int)
    high = (passed >= 0) & ((passed % 2 == 0) != odd)
    return np.where(high, 0.15, -0.15)


def output(time, serial, amplitude=0.2, delay=60e-12, rise=30e-12, fall=30e-12, slow=None, tck0=prbs.TCK0, ui=prbs.UI,
           select_delay=30e-12, latency=prbs.LATENCY):
    """Differential output: UI n starts at the select edge after clock edge n plus delay, carrying bit n - latency.

    Edges are linear ramps of the given full durations. slow = (UI index, duration) makes one edge slower."""
    value = np.full_like(time, -amplitude)
    previous = 0
    for index in range(latency, len(serial) + latency):
        start = tck0 + index * ui + select_delay + delay
        if start > time[-1]:
            break
        bit = serial[index - latency]
        if bit != previous:
            duration = rise if bit else fall
            if slow is not None and slow[0] == index:
                duration = slow[1]
            target = amplitude if bit else -amplitude
            ramp = np.clip((time - start) / duration, 0, 1)
            value = np.where(time >= start, (1 - ramp) * (-target) + ramp * target, value)
        previous = bit
    return value


def record(serial, stop=19.6e-9, odd=False, current=-0.035, vbn_end=0.5, ui=prbs.UI, **options):
    time = np.arange(0.0, stop, STEP)
    tck0 = prbs.FIRST_EDGE + ui
    select = select_signal(time, tck0=tck0, ui=ui, odd=odd)
    differential = output(time, serial, latency=prbs.LATENCY + odd, tck0=tck0, ui=ui, **options)
    vbn = np.linspace(0.5, vbn_end, len(time))
    return {
        "time": time,
        "outp": 1.1 + differential / 2,
        "outn": 1.1 - differential / 2,
        "mp": 0.9 + select / 2,
        "mn": 0.9 - select / 2,
        "vbn": vbn,
        "vbns": np.full_like(time, 0.6),
        "ivdd": np.full_like(time, current),
    }


def square(time, moments, values, amplitude=0.25):
    """A differential signal that takes values[k] (0 or 1) at moments[k], with 20 ps ramps."""
    level = np.full_like(time, -amplitude if not values[0] else amplitude)
    for moment, value in zip(moments[1:], values[1:]):
        target = amplitude if value else -amplitude
        ramp = np.clip((time - moment) / 20e-12 + 0.5, 0, 1)
        level = np.where(time >= moment - 10e-12, (1 - ramp) * level + ramp * target, level)
    return level


def phases_record(serial, phase=0, dck_lag=126e-12, shift=0.0, **options):
    """A phases bench record: DCK rises dck_lag after the clock edges of the phase's parity, and each
    stream's bit j crosses at the pins LAUNCH (plus shift) after DCK's rise j + 1."""
    from bayside import phases
    table = record(serial, odd=bool(phase), **options)
    time = table["time"]
    rises = prbs.TCK0 + (np.arange(0, 84) * 2 + phase) * prbs.UI + dck_lag
    order = np.argsort(np.concatenate([rises, rises + prbs.UI]))
    dck = square(time, np.concatenate([rises, rises + prbs.UI])[order], np.array([1] * len(rises) + [0] * len(rises))[order])
    streams = prbs.split(serial)
    for name, bits in zip(("d0", "d1"), streams):
        count = min(len(bits), len(rises) - 1)
        table[name] = square(time, rises[1:count + 1] + phases.LAUNCH + shift, bits[:count])
    table["dck"] = dck
    return table
