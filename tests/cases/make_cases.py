#!/usr/bin/env python3
"""Synthetic waveform cases for the measurement tests.

Writes the *.txt files in this folder, in the wrdata format of the benches.
The files are generated; run this script again after a change.
"""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SAMPLE = 25e-9
EDGE = 0.1e-9
VDD = 1.2
VCM = 0.6
TONE_CYCLES = 129 / 512


def clock_time(samples, first_edge=100e-9):
    """Time points of each sample and the CLK level there."""
    offsets = np.array([0.0, EDGE, 1e-9, 6e-9, 12e-9, 15e-9, 15.1e-9, 20e-9, SAMPLE - 1e-9])
    time, clock, index = [], [], []
    for n in range(samples):
        start = first_edge + n * SAMPLE
        level = VDD if n % 2 == 0 else 0.0
        for offset in offsets:
            time.append(start + offset)
            if offset == 0.0:
                clock.append(VDD - level)
            else:
                clock.append(level)
            index.append(n)
    return np.array(time), np.array(clock), np.array(index)


def write(name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    header = " ".join(f"{key:<15}" for key in names)
    np.savetxt(os.path.join(HERE, name), data, fmt="%.7g", header=header, comments=" ")


def held(time, index, values, change=1e-9, first_edge=100e-9):
    """A value a sample, changing change after its edge, held before."""
    start = first_edge + index * SAMPLE
    previous = np.concatenate([[values[0]], values[:-1]])
    return np.where(time - start < change, previous[index], values[index])


def ring(samples, d, f0_ratio, amplitude, offset, impulse_at):
    """Damped ring that starts two samples after the impulse."""
    n = np.arange(samples) - (impulse_at + 2)
    radius = np.sqrt(1 - d)
    y = np.where(n >= 0, amplitude * radius ** n * np.cos(2 * np.pi * f0_ratio * n), 0.0)
    return y + offset


def ringdown_case(name, d, f0_ratio, amplitude):
    samples, impulse_at = 220, 10
    time, clock, index = clock_time(samples)
    u = np.zeros(samples)
    u[impulse_at] = amplitude
    y = ring(samples, d, f0_ratio, 0.5 * amplitude, 0.003, impulse_at)
    write(name, {
        "time": time, "v(clk)": clock,
        "v(inp)": VCM + held(time, index, u / 2, change=0.2e-9), "v(inn)": VCM - held(time, index, u / 2, change=0.2e-9),
        "v(outp)": 0.55 + held(time, index, y / 2), "v(outn)": 0.55 - held(time, index, y / 2),
    })


def ringdown_pair_case(name, small, large, record=220, reset=4):
    """Small ring, RST for a few samples, then large ring, as the ring-down deck writes them."""
    u, y, rst = [], [], []
    for d, f0_ratio, amplitude in (small, large):
        impulse_at = 10
        segment_u = np.zeros(record)
        segment_u[impulse_at] = amplitude
        rst += [VDD] * reset + [0.0] * record
        u += [0.0] * reset + list(segment_u)
        y += [0.003] * reset + list(ring(record, d, f0_ratio, 0.5 * amplitude, 0.003, impulse_at))
    samples = len(u)
    time, clock, index = clock_time(samples)
    u, y, rst = np.array(u), np.array(y), np.array(rst)
    write(name, {
        "time": time, "v(clk)": clock,
        "v(inp)": VCM + held(time, index, u / 2, change=0.2e-9), "v(inn)": VCM - held(time, index, u / 2, change=0.2e-9),
        "v(outp)": 0.55 + held(time, index, y / 2), "v(outn)": 0.55 - held(time, index, y / 2),
        "v(rst)": held(time, index, rst, change=0.3e-9),
    })


def supply_case(name, stimulus, drive, gain, d):
    samples = 600
    time, clock, index = clock_time(samples)
    n = np.arange(samples)
    tone = drive * np.cos(2 * np.pi * TONE_CYCLES * n + 0.4)
    y = gain * drive * np.cos(2 * np.pi * TONE_CYCLES * n - 1.1)
    y += 0.02 * np.sqrt(1 - d) ** n * np.cos(np.pi * n / 2 + 0.3) + 0.001
    columns = {"time": time, "v(clk)": clock}
    u = tone if stimulus == "input" else np.zeros(samples)
    columns["v(inp)"] = VCM + held(time, index, u / 2, change=0.2e-9)
    columns["v(inn)"] = VCM - held(time, index, u / 2, change=0.2e-9)
    columns["v(outp)"] = 0.55 + held(time, index, y / 2)
    columns["v(outn)"] = 0.55 - held(time, index, y / 2)
    if stimulus == "vdd":
        columns["v(vdd)"] = VDD + held(time, index, tone, change=0.2e-9)
    write(name, columns)


def modulator_bits(samples, amplitude, d=0.0, seed=1):
    """Decisions of the ideal loop y(n+2) = -(1-d) y(n) - k u(n) + k v(n), k = 1/2."""
    rng = np.random.default_rng(seed)
    n = np.arange(samples)
    u = amplitude * np.cos(2 * np.pi * TONE_CYCLES * n + 0.7)
    y = np.zeros(samples + 2)
    y[:2] = rng.uniform(-0.01, 0.01, 2)
    v = np.zeros(samples)
    for i in range(samples):
        v[i] = 1.0 if y[i] >= 0 else -1.0
        y[i + 2] = -(1 - d) * y[i] - 0.5 * u[i] + 0.5 * v[i]
    return u, v


def modulator_case(name, samples, amplitude, d):
    time, clock, index = clock_time(samples)
    u, v = modulator_bits(samples, amplitude, d)
    q = np.where(v > 0, VDD, 0.0)
    write(name, {
        "time": time, "v(clk)": clock,
        "v(inp)": VCM + held(time, index, 0.25 * u, change=0.2e-9),
        "v(inn)": VCM - held(time, index, 0.25 * u, change=0.2e-9),
        "v(q)": held(time, index, q, change=15e-9),
        "v(refp)": np.full(len(time), VCM + 0.25), "v(refn)": np.full(len(time), VCM - 0.25),
    })


def wakeup_case(name, ocm_error, current_error, line_error):
    """PD released at 110 ns; each error holds until its own time, then vanishes."""
    time = np.arange(0, 4.2e-6, 2.5e-9)
    clock = np.where((time % 50e-9) < 25e-9, VDD, 0.0)
    release = 110e-9
    pd = np.where(time < release, VDD, 0.0)
    common = 0.55 + np.where(time < release + 1.5e-6, ocm_error, 0.0)
    current = -6e-4 * (1 + np.where(time < release + 1.3e-6, current_error, 0.0))
    columns = {"time": time, "v(clk)": clock, "v(pd)": pd,
               "v(outp)": common + 0.01, "v(outn)": common - 0.01, "i(vsupply)": current}
    for number, line in enumerate(["vbn", "vbp", "vbcn", "vbcp", "vbcm", "vocm", "idelay"]):
        level = 0.3 + 0.05 * number
        if line == "vbcp":
            level = level + np.where(time < release + 1.2e-6, line_error, 0.0)
        columns[f"v(xdut.{line})"] = np.full(len(time), 1.0) * level
    write(name, columns)


def main():
    print("writing ring-down cases")
    ringdown_case("ring_d004_f10.txt", 0.004, 0.25, 0.25)
    ringdown_case("ring_d001_f1002.txt", 0.001, 10.02 / 40, 0.05)
    ringdown_pair_case("ring_pair.txt", (0.001, 10.02 / 40, 0.05), (0.004, 0.25, 0.25))
    ringdown_pair_case("ring_pair_swapped.txt", (0.004, 0.25, 0.25), (0.001, 10.02 / 40, 0.05))
    print("writing supply cases")
    supply_case("supply_input.txt", "input", 0.005, 20.0, 0.004)
    supply_case("supply_vdd.txt", "vdd", 0.01, 0.1, 0.004)
    print("writing modulator cases")
    modulator_case("modulator_d0.txt", 600, 0.5, 0.0)
    modulator_case("modulator_d01.txt", 600, 0.5, 0.01)
    print("writing wake-up cases")
    wakeup_case("wakeup_high.txt", 0.004, 0.005, 0.002)
    wakeup_case("wakeup_low.txt", -0.012, -0.003, -0.001)
    wakeup_case("wakeup_long.txt", 0.0, 0.0, 0.0)


if __name__ == "__main__":
    main()
