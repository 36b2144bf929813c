#!/usr/bin/env python3
# ==============================================================================
# div2_buffer_post.py  carrier, duty cycle, swing and supply figures
# ==============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

SETTLE = 4e-9
CYCLES = 20

RUNS = [
    ("", "div2_buffer_3g5.dat", 3.5e9),
    ("_4g", "div2_buffer_4g0.dat", 4.0e9),
]

# wrdata writes a time column before every vector
COLUMNS = ["lo", "carrier", "div2_current", "buffer_current", "clock", "clock_current"]


def duty_window(time, value, name):
    try:
        duty, start, stop = measure.duty_cycle(time, value, 0.0, SETTLE, CYCLES)
    except ValueError as error:
        raise ValueError(f"{name}: {error}")
    return start, stop, duty


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def capacitance(time, voltage, current, frequency, start, stop):
    inside = (time >= start) & (time <= stop)
    phasor = np.exp(-2j * np.pi * frequency * time[inside])
    voltage = voltage[inside] - voltage[inside].mean()
    admittance = (np.trapezoid(current[inside] * phasor, time[inside])
                  / np.trapezoid(voltage * phasor, time[inside]))
    return admittance.imag / (2 * np.pi * frequency)


def figures(path, frequency):
    time, data = measure.read_wrdata(path)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: {len(COLUMNS)} vectors expected")
    wave = {name: data[:, index] for index, name in enumerate(COLUMNS)}

    start, stop, duty = duty_window(time, wave["lo"], path)
    _, _, div2_duty = duty_window(time, wave["carrier"], path)
    window = (time >= start) & (time <= stop)
    div2_ma = -1e3 * average(time, wave["div2_current"], start, stop)
    buffer_ma = -1e3 * average(time, wave["buffer_current"], start, stop)
    load = capacitance(time, wave["clock"], wave["clock_current"], frequency, start, stop)

    return {
        "carrier_mhz": 1e-6 * CYCLES / (stop - start),
        "duty_cycle_pct": 100 * duty,
        "div2_duty_cycle_pct": 100 * div2_duty,
        "swing_mv": 1e3 * np.ptp(wave["lo"][window]) / 2,
        "div2_swing_mv": 1e3 * np.ptp(wave["carrier"][window]) / 2,
        "clock_load_ff": 1e15 * load,
        "supply_ma": div2_ma + buffer_ma,
        "div2_supply_ma": div2_ma,
        "buffer_supply_ma": buffer_ma,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for suffix, name, frequency in RUNS:
        for key, value in figures(os.path.join(folder, name), frequency).items():
            stem, unit = key.rsplit("_", 1)
            print(f"{stem}{suffix}_{unit} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
