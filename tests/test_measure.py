"""Tests of the channel measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CHARGES = [0.133, 0.4, 0.67, 1.0, 1.33]


# Line fit
def test_fit_line_straight():
    held = [200.0 * q + 7.0 for q in CHARGES]
    gain, inl = measure.fit_line(CHARGES, held)
    assert gain == pytest.approx(200.0, rel=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_fit_line_half_gain_is_seen():
    gain, _ = measure.fit_line(CHARGES, [100.0 * q for q in CHARGES])
    assert gain == pytest.approx(100.0, rel=1e-9)


def test_fit_line_middle_bump_known_answer():
    # A bump d on the middle of three evenly spaced points leaves residuals -d/3, 2d/3, -d/3.
    charges = [0.0, 0.665, 1.33]
    bump = 3.99
    held = [0.0, 200.0 * 0.665 + bump, 200.0 * 1.33]
    gain, inl = measure.fit_line(charges, held)
    assert gain == pytest.approx(200.0, rel=1e-9)
    assert inl == pytest.approx(100.0 * (2 * bump / 3) / (200.0 * 1.33), rel=1e-9)
    assert inl == pytest.approx(1.0, rel=1e-3)


def test_fit_line_order_does_not_matter():
    held = [200.0 * q + (2.0 if q == 1.0 else 0.0) for q in CHARGES]
    forward = measure.fit_line(CHARGES, held)
    backward = measure.fit_line(CHARGES[::-1], held[::-1])
    assert forward == pytest.approx(backward)


def test_fit_line_negative_gain_fails():
    with pytest.raises(measure.MeasureError):
        measure.fit_line(CHARGES, [-200.0 * q for q in CHARGES])


def test_fit_line_uneven_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.fit_line(CHARGES, [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.fit_line([0.67, 0.67, 0.67], [1.0, 2.0, 3.0])


# Log reading
def test_read_figures_in_order():
    values = measure.read_figures(os.path.join(CASES, "linearity_run.log"), "held_mv")
    assert values == [26.6, 266.0, 134.0]


def test_read_figures_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures(os.path.join(CASES, "garbled_run.log"), "held_mv")


def test_read_figures_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_figures(str(tmp_path / "run.log"), "held_mv")


def test_linearity_command(capsys):
    assert measure.main(["linearity", "--dir", os.path.join(CASES, "linearity")]) == 0
    out = capsys.readouterr().out
    assert "gain_mv_per_fc = 200.0000" in out
    assert "inl_pct = 0.0000" in out


def test_linearity_command_missing_log_fails(tmp_path):
    assert measure.main(["linearity", "--dir", str(tmp_path)]) == 1


# Ripple deviation
def wave(deviations):
    """A clean or rippled output with one VALID pulse per deviation."""
    time = np.arange(0, 3e-6 * len(deviations), 1e-9)
    out = np.full_like(time, 0.1)
    valid = np.zeros_like(time)
    for index, deviation in enumerate(deviations):
        start, stop = 3e-6 * index + 1e-6, 3e-6 * index + 1.4e-6
        inside = (time >= start) & (time <= stop)
        valid[inside] = 1.2
        for spike_time, spike in deviation:
            out[np.argmin(abs(time - (start + spike_time)))] += spike
    return time, out, valid


def test_ripple_known_answer():
    clean = wave([[], []])
    ripple = wave([[(100e-9, 1e-3)], [(100e-9, 0.5e-3)]])
    shifts = measure.ripple_deviation(clean, ripple, 0.6, 200.0)
    electrons_per_mv = 1e-15 / 200.0 / measure.ELECTRON_C
    assert shifts == pytest.approx([electrons_per_mv, 0.5 * electrons_per_mv], rel=1e-6)
    assert shifts[0] == pytest.approx(31.2, rel=1e-2)


def test_ripple_picks_largest_either_order():
    clean = wave([[], []])
    ripple = wave([[(50e-9, 0.4e-3), (300e-9, -1e-3)], [(50e-9, -1e-3), (300e-9, 0.4e-3)]])
    shifts = measure.ripple_deviation(clean, ripple, 0.6, 200.0)
    assert shifts[0] == pytest.approx(shifts[1], rel=1e-9)
    assert shifts[0] == pytest.approx(1e-15 / 200.0 / measure.ELECTRON_C, rel=1e-6)


def test_ripple_only_inside_valid():
    clean = wave([[]])
    ripple = wave([[(-200e-9, 5e-3), (2e-9, 5e-3), (398e-9, 5e-3)]])
    assert measure.ripple_deviation(clean, ripple, 0.6, 200.0) == [0.0]


def test_ripple_just_inside_guard_counts():
    clean = wave([[]])
    ripple = wave([[(15e-9, 1e-3)]])
    shift = measure.ripple_deviation(clean, ripple, 0.6, 200.0)[0]
    assert shift == pytest.approx(1e-15 / 200.0 / measure.ELECTRON_C, rel=1e-6)


def test_ripple_aligns_on_valid_rise():
    clean = wave([[], []])
    time, out, valid = wave([[(100e-9, 1e-3)], [(100e-9, 0.5e-3)]])
    shifted = (time + 5e-6, out, valid)
    shifts = measure.ripple_deviation(clean, shifted, 0.6, 200.0)
    assert shifts[0] == pytest.approx(2 * shifts[1], rel=1e-6)


def test_ripple_uneven_pulse_fails():
    time, out, valid = wave([[]])
    valid[(time > 1.4e-6) & (time < 1.6e-6)] = 1.2
    with pytest.raises(measure.MeasureError):
        measure.ripple_deviation(wave([[]]), (time, out, valid), 0.6, 200.0)


def test_ripple_missing_pulse_fails():
    with pytest.raises(measure.MeasureError):
        measure.ripple_deviation(wave([[], []]), wave([[]]), 0.6, 200.0)


def test_read_wave_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wave(os.path.join(CASES, "garbled_wave.txt"))


# Noise weighting
def test_white_noise_known_answer():
    # Two samples of white noise far apart: twice the variance of one.
    frequency = np.linspace(0, 1e8, 200001)
    density = np.full_like(frequency, 10e-9)
    rms = measure.weighted_noise(frequency, density, 1e-6)
    assert rms == pytest.approx(math.sqrt(2 * (10e-9) ** 2 * 1e8), rel=1e-3)


def test_log_sweep_matches_dense_grid():
    # A first-order roll-off sampled at 20 points a decade gives the same answer.
    dense = np.linspace(1, 1e8, 400001)
    sparse = np.logspace(0, 8, 161)
    corner = 1e6
    shape = lambda f: 10e-9 / np.sqrt(1 + (f / corner) ** 2)
    reference = measure.weighted_noise(dense, shape(dense), 3e-6)
    assert measure.weighted_noise(sparse, shape(sparse), 3e-6) == pytest.approx(reference, rel=0.02)


def test_low_frequency_noise_cancels():
    # Noise far below 1/interval is common to both samples.
    frequency = np.linspace(1, 1e3, 1000)
    density = np.full_like(frequency, 1e-6)
    assert measure.weighted_noise(frequency, density, 1e-6) < 1e-6 * math.sqrt(1e3) * 0.01


def test_enc_scales_with_signal():
    frequency = np.linspace(0, 1e8, 200001)
    density = np.full_like(frequency, 10e-9)
    one = measure.enc_electrons(frequency, density, 1e-6, 0.2)
    two = measure.enc_electrons(frequency, density, 1e-6, 0.4)
    assert one == pytest.approx(2 * two, rel=1e-9)
    assert one == pytest.approx(math.sqrt(2e-8) / 0.2 * 1e-15 / measure.ELECTRON_C, rel=1e-3)


def test_noise_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.weighted_noise([1, 2, 3], [1, 1, 1], 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.weighted_noise(np.linspace(1, 10, 20), -np.ones(20), 1e-6)


# Raw files and contributions
def write_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index in range(points):
        lines.append(f" {index}\t{columns[names[0]][index]:.15e}")
        lines += [f"\t{columns[name][index]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_plot(first, second):
    frequency = np.linspace(0, 1e8, 20001)
    return {
        "frequency": frequency,
        "onoise_n.xdut.xpre.xm1.nsg13_lv_pmos": np.full_like(frequency, first),
        "onoise_n.xdut.xpre.xm1.nsg13_lv_pmos_flicker": np.full_like(frequency, first),
        "onoise_n.xdut.xbias.xr1.nr1": np.full_like(frequency, second),
        "onoise_n.xdut.xbias.xr1.nr1_body": np.full_like(frequency, second),
        "onoise_spectrum": np.full_like(frequency, math.hypot(first, second)),
    }


def test_raw_round_trip(tmp_path):
    columns = noise_plot(3e-9, 4e-9)
    write_raw(tmp_path / "noise.raw", columns)
    plot = measure.read_raw(str(tmp_path / "noise.raw"))
    assert set(plot) == set(columns)
    assert plot["onoise_spectrum"][5] == pytest.approx(5e-9, rel=1e-12)


def test_contributions_ranked_either_order():
    for first, second in ((3e-9, 4e-9), (4e-9, 3e-9)):
        total, blocks, ranked = measure.noise_contributions(noise_plot(first, second), 1e-6, 0.2)
        expected = ["bias", "pre"] if second > first else ["pre", "bias"]
        assert [block for block, _ in blocks] == expected
        assert ranked[0][1] == pytest.approx(ranked[1][1] * 4 / 3, rel=1e-6)
        assert total == pytest.approx(math.hypot(ranked[0][1], ranked[1][1]), rel=1e-6)


def test_contributions_leave_out_parts():
    total, blocks, ranked = measure.noise_contributions(noise_plot(3e-9, 4e-9), 1e-6, 0.2)
    assert sorted(name for name, _ in ranked) == ["n.xdut.xbias.xr1.nr1", "n.xdut.xpre.xm1.nsg13_lv_pmos"]
    assert dict(blocks)["pre"] == pytest.approx(total * 3 / 5, rel=1e-6)


def test_contributions_that_do_not_add_up_fail():
    plot = noise_plot(3e-9, 4e-9)
    plot["onoise_spectrum"] = plot["onoise_spectrum"] * 2
    with pytest.raises(measure.MeasureError):
        measure.noise_contributions(plot, 1e-6, 0.2)


def test_block_of_device():
    assert measure.block_of("n.xdut.xpre.xcore.xm1.nsg13_lv_pmos") == "pre"
    assert measure.block_of("n.rshot") == "bench"


def test_raw_truncated_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", noise_plot(3e-9, 4e-9))
    text = (tmp_path / "noise.raw").read_text().splitlines()
    (tmp_path / "noise.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "noise.raw"))


def test_raw_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "noise.raw"))


def test_enc_command(tmp_path, capsys):
    write_raw(tmp_path / "noise.raw", noise_plot(3e-9, 4e-9))
    (tmp_path / "run.log").write_text("sample_interval_s = 1e-6\nshaper_v_per_fc = 0.2\n")
    assert measure.main(["enc", "--dir", str(tmp_path)]) == 0
    expected = math.sqrt(2 * (5e-9) ** 2 * 1e8) / 0.2 * 1e-15 / measure.ELECTRON_C
    assert f"enc_e = {expected:.2f}" in capsys.readouterr().out


def test_case_folders_split_and_keep_order():
    assert measure.case_folders(["slow=build/a", "fast=b=c"]) == [("slow", "build/a"), ("fast", "b=c")]


@pytest.mark.parametrize("spec", ["build/a", "=build/a", "slow="])
def test_case_folders_garbled_fails(spec):
    with pytest.raises(measure.MeasureError):
        measure.case_folders([spec])
