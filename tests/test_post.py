"""Bench post-processing on the synthetic waveform cases in tests/cases."""

import os
import shutil
import sys
import tempfile

import numpy as np
import pytest

from measure import post
from measure.bitstream import interleave_pairs, logic_levels
from measure.spectrum import single_bin
from measure.waveform import WaveformError, read_table, sample_instants

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def stage_case(case):
    folder = tempfile.mkdtemp()
    shutil.copy(os.path.join(CASES, case), os.path.join(folder, "modulator.txt"))
    return folder


def stage(tmp_path, **files):
    for target, source in files.items():
        shutil.copy(os.path.join(CASES, source), tmp_path / f"{target}.txt")
    return str(tmp_path)


def test_ringdown_figures(tmp_path, capsys):
    folder = stage(tmp_path, ringdown="ring_pair.txt")
    post.ringdown(folder)
    result = figures(capsys)
    assert result["d"] == pytest.approx(0.004, abs=5e-5)
    assert result["f0_mhz"] == pytest.approx(10.0, abs=1e-3)
    assert result["d_small"] == pytest.approx(0.001, abs=5e-5)
    assert result["f0_small_mhz"] == pytest.approx(10.02, abs=2e-3)
    # the file's last sample has no clock edge after it
    assert result["ring_samples_small"] == 206
    assert result["ring_samples"] == 205


def test_ringdown_large_ring_first_fails(tmp_path):
    folder = stage(tmp_path, ringdown="ring_pair_swapped.txt")
    with pytest.raises(WaveformError, match="not the smaller one"):
        post.ringdown(folder)


def test_ringdown_without_second_reset_fails(tmp_path):
    lines = open(os.path.join(CASES, "ring_pair.txt")).read().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    for row in rows[len(rows) // 3:]:
        row[-1] = "0"
    (tmp_path / "ringdown.txt").write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(WaveformError, match="1 records between resets"):
        post.ringdown(str(tmp_path))


def test_supply_rejection(tmp_path, capsys):
    folder = stage(tmp_path, supply_input="supply_input.txt", supply_vdd="supply_vdd.txt")
    post.supply(folder, settle=64)
    result = figures(capsys)
    # gains of 20 and 0.1 in the cases
    assert result["rejection_db"] == pytest.approx(20 * np.log10(200), abs=0.01)


def test_supply_runs_swapped_invert_rejection(tmp_path, capsys):
    folder = stage(tmp_path, supply_input="supply_vdd.txt", supply_vdd="supply_input.txt")
    with pytest.raises(WaveformError):
        post.supply(folder, settle=64)


def stage_modulator(tmp_path, case, log="modulator_run.log"):
    folder = stage(tmp_path, modulator=case)
    shutil.copy(os.path.join(CASES, log), tmp_path / "run.log")
    return folder


@pytest.mark.parametrize("case, d", [("modulator_d0.txt", 0.0), ("modulator_d01.txt", 0.01)])
def test_bitstream_gain(tmp_path, capsys, case, d):
    post.modulator(stage_modulator(tmp_path, case))
    result = figures(capsys)
    assert result["input_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert result["gain_db"] == pytest.approx(20 * np.log10(1 / (1 + d)), abs=0.1)


def test_simulation_cost_per_sample(tmp_path, capsys):
    folder = stage_modulator(tmp_path, "modulator_d0.txt")
    samples = len(post._bitstream(folder)[0])
    post.modulator(folder)
    result = figures(capsys)
    assert result["iterations_per_sample"] == pytest.approx(245000 / samples, rel=1e-3)
    assert result["timepoints_per_sample"] == pytest.approx(36000 / samples, rel=1e-3)


@pytest.mark.parametrize("text", ["", "Total iterations = 245000\n", "Total iterations = 24x000\nAccepted timepoints = 36000\n"])
def test_simulation_cost_needs_both_counts(tmp_path, text):
    folder = stage(tmp_path, modulator="modulator_d0.txt")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(WaveformError):
        post.modulator(folder)


def test_simulation_cost_needs_the_log(tmp_path):
    with pytest.raises(WaveformError):
        post.modulator(stage(tmp_path, modulator="modulator_d0.txt"))


def test_samples_are_taken_before_each_edge():
    table = read_table(os.path.join(CASES, "modulator_d0.txt"), ["v(clk)", "v(q)"])
    instants = sample_instants(table["time"], table["v(clk)"], 1.2)
    # decisions change 15 ns after an edge, so a sample 1 ns before the next edge sees it
    periods = np.diff(instants)
    assert np.allclose(periods, 25e-9, atol=1e-12)
    assert np.all(np.abs((instants - 100e-9) % 25e-9 - (25e-9 - 0.95e-9)) < 1e-12)


def test_reader_takes_each_sample_decision():
    sys.path.insert(0, CASES)
    from make_cases import modulator_bits
    _, expected = modulator_bits(600, 0.5, 0.0)
    bits, u, _ = post._bitstream(stage_case("modulator_d0.txt"))
    # the first edge opens the record, so the first decision read is that of sample 0
    assert np.array_equal(bits, expected[:599])
    assert not np.array_equal(bits[1:], expected[:598])
    assert u[0] == pytest.approx(0.5 * np.cos(0.7), abs=1e-6)


def test_bit_pair_order():
    stream = np.array([1, -1, -1, 1, 1, 1, -1, -1])
    assert np.array_equal(interleave_pairs(stream[0::2], stream[1::2]), stream)
    # a swapped pair images the tone out of bin 129
    u = np.cos(2 * np.pi * 129 / 512 * np.arange(512))
    right = abs(single_bin(interleave_pairs(u[0::2], u[1::2]), 129))
    swapped = abs(single_bin(interleave_pairs(u[1::2], u[0::2]), 129))
    assert right == pytest.approx(1.0, rel=1e-9)
    assert 20 * np.log10(swapped) < -30


def test_short_modulator_record_fails(tmp_path):
    lines = open(os.path.join(CASES, "modulator_d0.txt")).read().splitlines()
    (tmp_path / "modulator.txt").write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(WaveformError, match="need 512"):
        post.modulator(str(tmp_path))


def test_truncated_line_fails(tmp_path):
    lines = open(os.path.join(CASES, "ring_pair.txt")).read().splitlines()
    cut = " ".join(lines[-1].split()[:2])
    (tmp_path / "ringdown.txt").write_text("\n".join(lines[:-1] + [cut]) + "\n")
    with pytest.raises(WaveformError, match="truncated or garbled"):
        post.ringdown(str(tmp_path))


def test_garbled_field_fails(tmp_path):
    lines = open(os.path.join(CASES, "ring_d004_f10.txt")).read().splitlines()
    fields = lines[500].split()
    fields[2] = fields[2] + "x"
    lines[500] = " ".join(fields)
    (tmp_path / "ringdown_large.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="non-numeric"):
        read_table(str(tmp_path / "ringdown_large.txt"), ["v(outp)"])


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(str(tmp_path / "absent.txt"), ["v(outp)"])
    with pytest.raises(WaveformError, match="missing columns"):
        read_table(os.path.join(CASES, "ring_d004_f10.txt"), ["v(q)"])


def test_clock_gap_fails(tmp_path):
    table = read_table(os.path.join(CASES, "ring_d004_f10.txt"), ["v(clk)"])
    time, clock = table["time"], table["v(clk)"].copy()
    clock[(time > 1e-6) & (time < 1.2e-6)] = 0.0
    with pytest.raises(WaveformError, match="missing"):
        sample_instants(time, clock, 1.2)


def test_undefined_logic_level_fails():
    with pytest.raises(WaveformError, match="neither 0 nor 1"):
        logic_levels([0.0, 1.2, 0.6], 1.2)


def test_command_line_exits_non_zero_on_missing_waveform(tmp_path, capsys):
    assert post.main(["ringdown", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_worst_takes_largest_magnitude_in_either_order():
    assert post.worst([0.002, -0.005]) == 0.005
    assert post.worst([-0.005, 0.002]) == 0.005
    assert post.worst([0.004, 0.001]) == 0.004
    assert post.worst([0.001, 0.004]) == 0.004
    with pytest.raises(WaveformError):
        post.worst([])


def test_wakeup_errors(tmp_path, capsys):
    folder = stage(tmp_path, wakeup_high="wakeup_high.txt", wakeup_low="wakeup_low.txt", wakeup_long="wakeup_long.txt")
    post.wakeup(folder, ("high", "low", "long"))
    result = figures(capsys)
    assert result["ocm_error_high_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["ocm_error_low_mv"] == pytest.approx(12.0, abs=0.01)
    assert result["ocm_error_long_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["ocm_error_mv"] == pytest.approx(12.0, abs=0.01)
    assert result["bias_error_high_pct"] == pytest.approx(0.5, abs=0.01)
    assert result["bias_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert result["bias_line_error_high_mv"] == pytest.approx(2.0, abs=0.01)


def test_wakeup_worst_in_either_order(tmp_path, capsys):
    folder = stage(tmp_path, wakeup_high="wakeup_high.txt", wakeup_low="wakeup_low.txt")
    post.wakeup(folder, ("low", "high"))
    assert figures(capsys)["ocm_error_mv"] == pytest.approx(12.0, abs=0.01)
    post.wakeup(folder, ("high", "low"))
    assert figures(capsys)["ocm_error_mv"] == pytest.approx(12.0, abs=0.01)


def test_wakeup_missing_record_fails(tmp_path):
    folder = stage(tmp_path, wakeup_high="wakeup_high.txt")
    with pytest.raises(WaveformError):
        post.wakeup(folder, ("nominal",))


def test_wakeup_counts_only_the_release(tmp_path, capsys):
    # a record that starts from zero has PD rising with the supply before it falls
    lines = open(os.path.join(CASES, "wakeup_high.txt")).read().splitlines()
    fields = lines[1].split()
    fields[2] = "0"
    lines[1] = " ".join(fields)
    (tmp_path / "wakeup_nominal.txt").write_text("\n".join(lines) + "\n")
    post.wakeup(str(tmp_path))
    assert figures(capsys)["ocm_error_mv"] == pytest.approx(4.0, abs=0.01)


def test_wakeup_without_release_fails(tmp_path):
    lines = open(os.path.join(CASES, "wakeup_high.txt")).read().splitlines()
    (tmp_path / "wakeup.txt").write_text("\n".join(lines[:100]) + "\n")
    with pytest.raises(WaveformError):
        post.wakeup_errors(str(tmp_path / "wakeup.txt"))
