"""Figures from bench waveforms; run by signoff after each deck run.

Usage: python3 -m measure.post BENCH [--dir DIR]

Every deck writes its waveforms with wrdata (set wr_singlescale and
wr_vecnames) into the run folder. This prints "name = value" lines and exits
non-zero when a waveform is missing or cannot be measured.
"""

import argparse
import os
import re
import sys

import numpy as np

from .bitstream import logic_levels
from .ringdown import fit_ringdown
from .spectrum import single_bin, sndr_db
from .tonefit import fit_tone
from .waveform import WaveformError, falling_edges, read_table, sample_at, sample_instants

TONE_HZ = 10.078125e6
GAIN_SAMPLES = 512
GAIN_BIN = 129
SNDR_SAMPLES = 2048


def _samples(path, columns, start=0.0):
    table = read_table(path, ["v(clk)"] + columns)
    time, clock = table["time"], table["v(clk)"]
    vdd = clock.max()
    instants = sample_instants(time, clock, vdd, start=start)
    if len(instants) < 3:
        raise WaveformError(f"{path}: fewer than three clock edges")
    sample_rate = 1 / np.median(np.diff(instants))
    values = {name: sample_at(time, table[name], instants) for name in columns}
    values["vdd"] = vdd
    return instants, sample_rate, values


def _impulse_start(u):
    """Index of the last sample of the input impulse."""
    peak = np.max(np.abs(u))
    if peak < 1e-3:
        raise WaveformError("no input impulse in the record")
    return int(np.nonzero(np.abs(u) > peak / 2)[0][-1])


def _reset_releases(rst, vdd):
    """(start, stop) index pairs of the runs of samples with RST low."""
    low = np.concatenate([[False], rst < vdd / 2, [False]]).astype(int)
    change = np.diff(low)
    return list(zip(np.nonzero(change == 1)[0], np.nonzero(change == -1)[0]))


def ringdown(folder):
    """d and f0 of the small ring, then of the large ring after RST clears the core."""
    path = os.path.join(folder, "ringdown.txt")
    _, rate, values = _samples(path, ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(rst)"])
    u = values["v(inp)"] - values["v(inn)"]
    y = values["v(outp)"] - values["v(outn)"]
    records = _reset_releases(values["v(rst)"], values["vdd"])
    if len(records) != 2:
        raise WaveformError(f"{path}: {len(records)} records between resets, expected 2")
    peaks = [np.max(np.abs(u[start:stop])) for start, stop in records]
    if peaks[0] >= peaks[1]:
        raise WaveformError(f"{path}: the first impulse is not the smaller one")

    for suffix, (start, stop) in zip(("_small", ""), records):
        first = start + _impulse_start(u[start:stop]) + 4
        d, f0, _ = fit_ringdown(y[first:stop], rate)
        print(f"d{suffix} = {d:.6g}")
        print(f"f0{suffix}_mhz = {f0 / 1e6:.6g}")
        print(f"ring_samples{suffix} = {stop - first}")


def supply(folder, settle):
    """Rejection of a VDD tone against a differential input tone at the resonator output."""
    gains = {}
    for run, source in (("input", None), ("vdd", "v(vdd)")):
        path = os.path.join(folder, f"supply_{run}.txt")
        columns = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"] + ([source] if source else [])
        _, rate, values = _samples(path, columns)
        y = values["v(outp)"] - values["v(outn)"]
        stimulus = values["v(inp)"] - values["v(inn)"] if source is None else values[source]
        if len(y) < settle + 128:
            raise WaveformError(f"{path}: {len(y)} samples, need {settle + 128}")
        output, radius = fit_tone(y[settle:], rate, TONE_HZ)
        drive, _ = fit_tone(stimulus[settle:], rate, TONE_HZ)
        if drive <= 0:
            raise WaveformError(f"{path}: no stimulus tone")
        gains[run] = output / drive
        print(f"gain_{run}_db = {20 * np.log10(gains[run]):.4g}")
        print(f"ring_d_{run} = {1 - radius ** 2:.4g}")
    print(f"rejection_db = {20 * np.log10(gains['input'] / gains['vdd']):.4g}")


def _bitstream(folder):
    path = os.path.join(folder, "modulator.txt")
    instants, rate, values = _samples(path, ["v(inp)", "v(inn)", "v(q)", "v(refp)", "v(refn)"])
    bits = logic_levels(values["v(q)"], values["vdd"])
    u = values["v(inp)"] - values["v(inn)"]
    vref = float(np.mean(values["v(refp)"] - values["v(refn)"]))
    if vref <= 0:
        raise WaveformError(f"{path}: reference difference {vref:.3f} V is not positive")
    return bits, u / vref, rate


def simulation_cost(folder, samples):
    """Newton iterations and accepted time points a sample, from ngspice's rusage report."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            text = log.read()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from error
    # The decks start with uic, so every Newton iteration is a transient one. Read the
    # total, because ngspice 45 doubles its transient count in the report of a run that stopped.
    counts = {}
    for name in ("Total iterations", "Accepted timepoints"):
        found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if not found or not found[-1].strip().isdigit():
            raise WaveformError(f"{path}: no count of {name.lower()}")
        counts[name] = int(found[-1])
    print(f"iterations_per_sample = {counts['Total iterations'] / samples:.4g}")
    print(f"timepoints_per_sample = {counts['Accepted timepoints'] / samples:.4g}")


def modulator(folder):
    """Single-bin gain of the bitstream against the input, both in full-scale units, and the run's cost."""
    bits, u, _ = _bitstream(folder)
    if len(bits) < GAIN_SAMPLES:
        raise WaveformError(f"{len(bits)} samples, need {GAIN_SAMPLES}")
    simulation_cost(folder, len(bits))
    record = bits[-GAIN_SAMPLES:]
    np.savetxt(os.path.join(folder, "bits.txt"), record, fmt="%d")
    output = single_bin(record, GAIN_BIN)
    drive = single_bin(u[-GAIN_SAMPLES:], GAIN_BIN)
    print(f"input_dbfs = {20 * np.log10(abs(drive)):.4g}")
    print(f"gain_db = {20 * np.log10(abs(output) / abs(drive)):.4g}")


def spectrum(folder):
    """In-band SNDR of the last 2048 decisions."""
    bits, _, rate = _bitstream(folder)
    if len(bits) < SNDR_SAMPLES:
        raise WaveformError(f"{len(bits)} samples, need {SNDR_SAMPLES}")
    record = bits[-SNDR_SAMPLES:]
    np.savetxt(os.path.join(folder, "bits.txt"), record, fmt="%d")
    print(f"sndr_db = {sndr_db(record, rate, TONE_HZ):.4g}")


BIAS_LINES = ["vbn", "vbp", "vbcn", "vbcp", "vbcm", "vocm", "idelay"]


def worst(values):
    """Largest magnitude of a list of errors."""
    if not len(values):
        raise WaveformError("no values to judge")
    return float(np.max(np.abs(values)))


def wakeup_errors(path, after=1e-6, window=100e-9, settled=400e-9):
    """Common-mode error (V), supply-current error (fraction) and bias-line error (V) after PD release."""
    lines = [f"v(xdut.{name})" for name in BIAS_LINES]
    table = read_table(path, ["v(clk)", "v(pd)", "v(outp)", "v(outn)", "i(vsupply)"] + lines)
    time = table["time"]
    released = falling_edges(time, table["v(pd)"], table["v(clk)"].max() / 2)
    if len(released) != 1:
        raise WaveformError(f"{path}: expected one PD release, found {len(released)}")
    start, end = released[0] + after, time[-1]
    if end - start < settled + 2 * window:
        raise WaveformError(f"{path}: record ends {1e9 * (end - released[0]):.0f} ns after PD release")

    # output common mode at the sample instants
    instants = sample_instants(time, table["v(clk)"], table["v(clk)"].max(), start=start)
    common = (sample_at(time, table["v(outp)"], instants) + sample_at(time, table["v(outn)"], instants)) / 2
    final = common[instants > end - settled].mean()
    ocm = worst(common[instants < end - settled] - final)

    # supply current in windows of two CLK periods
    edges = np.arange(start, end - window, window)
    averages = np.array([np.mean(table["i(vsupply)"][(time >= t) & (time < t + window)]) for t in edges])
    reference = averages[edges >= end - settled - window].mean()
    current = worst((averages[edges < end - settled - window] - reference) / reference)

    # bias line voltages at the judged instant
    index = np.searchsorted(time, start)
    tail = time > end - settled
    bias = worst([table[line][index] - table[line][tail].mean() for line in lines])
    return ocm, current, bias


def wakeup(folder, runs=("nominal",)):
    """Worst wake-up errors of the runs."""
    results = {}
    for run in runs:
        ocm, current, bias = wakeup_errors(os.path.join(folder, f"wakeup_{run}.txt"))
        results[run] = (ocm, current, bias)
        print(f"ocm_error_{run}_mv = {1e3 * ocm:.4g}")
        print(f"bias_error_{run}_pct = {100 * current:.4g}")
        print(f"bias_line_error_{run}_mv = {1e3 * bias:.4g}")
    print(f"ocm_error_mv = {1e3 * worst([value[0] for value in results.values()]):.4g}")
    print(f"bias_error_pct = {100 * worst([value[1] for value in results.values()]):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.post")
    parser.add_argument("bench", choices=["ringdown", "supply", "modulator", "spectrum", "wakeup"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--settle", type=int, default=64, help="samples skipped by the tone fit")
    parser.add_argument("--runs", default="nominal", help="wake-up records, with commas between them")
    args = parser.parse_args(argv)
    try:
        if args.bench == "supply":
            supply(args.dir, args.settle)
        elif args.bench == "wakeup":
            wakeup(args.dir, args.runs.split(","))
        else:
            globals()[args.bench](args.dir)
    except WaveformError as error:
        print(f"measure.post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
