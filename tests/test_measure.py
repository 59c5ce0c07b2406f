# ============================================================================
# test_measure.py   known-answer tests for the measurement library
# ============================================================================

import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT
from measure import (
    MeasureError,
    cutoff_3db,
    gm_deviation,
    integrated_noise,
    period_change,
    phase_margin,
    read_wrdata,
    read_wrdata_blocks,
    retune_move,
    rising_edge,
    settling_time,
    tone_analysis,
    tone_gain_db,
    worst_shift_pct,
)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures_of(stdout):
    found = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def log_sweep(start, stop, per_decade):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reader_pairs_complex_columns(cases):
    table = read_wrdata(cases / "rc_ac.txt")
    assert table.scale_name == "frequency"
    assert list(table.vectors) == ["v(out)", "v(in)"]
    assert np.iscomplexobj(table.column("v(out)"))
    assert table.column("v(out)")[0] == pytest.approx(0.9999 - 0.009999j, rel=1e-6)
    assert table.column("v(in)")[0] == 1.0


def test_reader_keeps_real_columns_real(table_file):
    path = table_file("v-sweep", [-0.1, 0.0, 0.1], {"i(vp)": [1e-6, 2e-6, 3e-6], "i(vn)": [3e-6, 2e-6, 1e-6]})
    table = read_wrdata(path)
    assert table.real("i(vp)")[2] == pytest.approx(3e-6)
    assert table.difference("i(vp)", "i(vn)")[0] == pytest.approx(-2e-6)


@pytest.mark.parametrize("name, message", [
    ("short_row.txt", "fields"),
    ("not_a_number.txt", "not a number"),
    ("header_only.txt", "data row"),
    ("no_header.txt", "header"),
    ("nan_value.txt", "non-finite"),
    ("missing.txt", "no such file"),
])
def test_reader_rejects_bad_files(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / name)


def test_reader_rejects_missing_column(cases):
    table = read_wrdata(cases / "rc_ac.txt")
    with pytest.raises(MeasureError, match="no column 'v\\(outp\\)'"):
        table.column("v(outp)")


def test_reader_rejects_complex_where_real_needed(cases):
    with pytest.raises(MeasureError, match="complex"):
        read_wrdata(cases / "rc_ac.txt").real("v(out)")


# ----------------------------------------------------------------------------
# Cutoff
# ----------------------------------------------------------------------------

def biquad_response(frequency, gm, c1, c2):
    s = 2j * np.pi * frequency
    return gm * gm / (s * s * c1 * c2 + s * c1 * gm + gm * gm)


def test_cutoff_of_first_order_rc(cases):
    table = read_wrdata(cases / "rc_ac.txt")
    assert cutoff_3db(table.scale, table.column("v(out)")) == pytest.approx(10e3, rel=2e-3)


def test_cutoff_of_butterworth_biquad():
    frequency = log_sweep(1e4, 1e8, 20)
    response = biquad_response(frequency, 22e-6, 5e-12, 2.5e-12)
    expected = 22e-6 / (2 * np.pi * np.sqrt(5e-12 * 2.5e-12))
    assert cutoff_3db(frequency, response) == pytest.approx(expected, rel=2e-3)


def test_cutoff_is_relative_to_low_frequency_gain():
    frequency = log_sweep(1e2, 1e7, 20)
    assert cutoff_3db(frequency, 4.0 / (1 + 1j * frequency / 2e5)) == pytest.approx(2e5, rel=2e-3)


def test_cutoff_fails_without_crossing():
    frequency = log_sweep(1e2, 1e4, 10)
    with pytest.raises(MeasureError, match="never falls"):
        cutoff_3db(frequency, 1 / (1 + 1j * frequency / 1e6))


def test_cutoff_rejects_descending_scale():
    frequency = log_sweep(1e2, 1e7, 10)[::-1]
    with pytest.raises(MeasureError, match="rise"):
        cutoff_3db(frequency, 1 / (1 + 1j * frequency / 1e5))


# ----------------------------------------------------------------------------
# Tone
# ----------------------------------------------------------------------------

def nonuniform_tone(amplitude, hd2_dbc, hd3_dbc, frequency=1e5, periods=12, offset=0.3):
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2, 1.0, size=periods * 400) / (frequency * 400)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods / frequency]
    phase = 2 * np.pi * frequency * time
    signal = (offset + amplitude * np.sin(phase)
              + amplitude * 10 ** (hd2_dbc / 20) * np.cos(2 * phase + 0.4)
              + amplitude * 10 ** (hd3_dbc / 20) * np.sin(3 * phase + 1.1))
    return time, signal


def test_tone_harmonics_on_nonuniform_grid():
    time, signal = nonuniform_tone(0.1, -70.0, -60.0)
    result = tone_analysis(time, signal, 1e5, start=2e-5)
    assert result["amplitude"] == pytest.approx(0.1, rel=1e-3)
    assert result["hd2_dbc"] == pytest.approx(-70.0, abs=0.3)
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.3)


def test_tone_keeps_harmonics_apart():
    time, signal = nonuniform_tone(0.05, -45.0, -80.0)
    result = tone_analysis(time, signal, 1e5)
    assert result["hd2_dbc"] == pytest.approx(-45.0, abs=0.3)
    assert result["hd3_dbc"] == pytest.approx(-80.0, abs=1.0)


def test_tone_gain_of_halved_output():
    time, signal = nonuniform_tone(0.1, -70.0, -60.0, offset=0.0)
    assert tone_gain_db(time, 0.5 * signal, signal, 1e5) == pytest.approx(-6.0206, abs=0.01)
    assert tone_gain_db(time, signal, 0.5 * signal, 1e5) == pytest.approx(6.0206, abs=0.01)


def test_tone_drops_repeated_time_points():
    time, signal = nonuniform_tone(0.1, -70.0, -60.0)
    repeated = np.insert(time, [500, 900], time[[500, 900]])
    values = np.insert(signal, [500, 900], signal[[500, 900]])
    result = tone_analysis(repeated, values, 1e5, start=2e-5)
    assert result["hd3_dbc"] == pytest.approx(-60.0, abs=0.3)


def test_tone_rejects_time_running_backwards():
    time, signal = nonuniform_tone(0.1, -70.0, -60.0)
    time[700], time[701] = time[701], time[700]
    with pytest.raises(MeasureError, match="backwards"):
        tone_analysis(time, signal, 1e5)


def test_tone_needs_a_whole_period():
    time, signal = nonuniform_tone(0.1, -70.0, -60.0, periods=2)
    with pytest.raises(MeasureError, match="no whole period"):
        tone_analysis(time, signal, 1e5, start=1.5e-5)


@pytest.mark.parametrize("first, second", [(0.1, 0.05), (0.05, 0.1)])
def test_tone_before_a_stop(first, second):
    time, signal = nonuniform_tone(1.0, -70.0, -60.0, offset=0.0)
    scaled = np.where(time < 6e-5, first, second) * signal
    before = tone_analysis(time, scaled, 1e5, start=2e-5, stop=6e-5)
    after = tone_analysis(time, scaled, 1e5, start=6e-5)
    assert before["amplitude"] == pytest.approx(first, rel=1e-3)
    assert after["amplitude"] == pytest.approx(second, rel=1e-3)
    assert tone_gain_db(time, scaled, signal, 1e5, 2e-5, 6e-5) == pytest.approx(
        20 * np.log10(first), abs=0.01)


def test_tone_stop_past_the_record():
    time, signal = nonuniform_tone(0.1, -70.0, -60.0, periods=4)
    with pytest.raises(MeasureError, match="past the record"):
        tone_analysis(time, signal, 1e5, start=1e-5, stop=5e-5)


# ----------------------------------------------------------------------------
# Edges and glitches
# ----------------------------------------------------------------------------

def logic_wave(edges, time):
    level = np.zeros_like(time)
    for rise, fall in edges:
        level[(time >= rise) & (time < fall)] = 1.8
    return level


def test_rising_edge_counts_edges():
    time = np.linspace(0.0, 10e-6, 10001)
    done = logic_wave([(2e-6, 4e-6), (7.5e-6, 11e-6)], time)
    assert rising_edge(time, done, 1) == pytest.approx(2e-6, abs=2e-9)
    assert rising_edge(time, done, 2) == pytest.approx(7.5e-6, abs=2e-9)
    with pytest.raises(MeasureError, match="edge 3"):
        rising_edge(time, done, 3)
    with pytest.raises(MeasureError, match="never moves"):
        rising_edge(time, np.zeros_like(time), 1)


@pytest.mark.parametrize("step", [2e-3, -4e-3])
def test_period_change_finds_a_step_on_a_tone(step):
    time, signal = nonuniform_tone(0.1, -70.0, -60.0, offset=0.0, periods=14)
    stepped = signal + step * (time >= 5.1e-5)
    assert period_change(time, stepped, 1e5, 5.0e-5, 2e-6) == pytest.approx(abs(step), rel=1e-3)
    assert period_change(time, signal, 1e5, 5.0e-5, 2e-6) < 1e-6
    assert period_change(time, stepped, 1e5, 3.0e-5, 2e-6) < 1e-6


def test_period_change_needs_the_period_before():
    time, signal = nonuniform_tone(0.1, -70.0, -60.0, offset=0.0, periods=4)
    with pytest.raises(MeasureError, match="not inside the record"):
        period_change(time, signal, 1e5, 0.5e-5, 1e-6)
    with pytest.raises(MeasureError, match="not inside the record"):
        period_change(time, signal, 1e5, 3.9e-5, 2e-6)


# ----------------------------------------------------------------------------
# Transconductor linearity
# ----------------------------------------------------------------------------

def test_gm_deviation_of_tanh_cell():
    voltage = np.linspace(-0.3, 0.3, 601)
    current = 10e-6 * np.tanh(voltage / 0.5)
    deviation, gm_zero = gm_deviation(voltage, current, 0.15)
    assert deviation == pytest.approx(100 * np.tanh(0.3) ** 2, rel=2e-3)
    assert gm_zero == pytest.approx(20e-6, rel=1e-4)


@pytest.mark.parametrize("mirror", [1.0, -1.0])
@pytest.mark.parametrize("descending", [False, True])
def test_gm_deviation_takes_the_worse_side(mirror, descending):
    voltage = np.linspace(-0.2, 0.2, 401)
    shaped = mirror * voltage
    current = mirror * 20e-6 * (shaped + 0.2 * shaped ** 2 + shaped ** 3)
    if descending:
        voltage, current = voltage[::-1], current[::-1]
    deviation, gm_zero = gm_deviation(voltage, current, 0.15)
    assert deviation == pytest.approx(12.75, abs=0.02)
    assert gm_zero == pytest.approx(20e-6, rel=1e-4)


def test_gm_deviation_ignores_points_beyond_span():
    voltage = np.linspace(-0.3, 0.3, 601)
    current = 20e-6 * voltage + np.where(np.abs(voltage) > 0.2, 1e-6 * (np.abs(voltage) - 0.2) ** 2, 0.0)
    deviation, _ = gm_deviation(voltage, current, 0.15)
    assert deviation == pytest.approx(0.0, abs=1e-6)


def test_gm_deviation_keeps_sign_of_gm():
    voltage = np.linspace(-0.2, 0.2, 41)
    _, gm_zero = gm_deviation(voltage, -22e-6 * voltage, 0.15)
    assert gm_zero == pytest.approx(-22e-6, rel=1e-6)


def test_gm_deviation_needs_full_span():
    voltage = np.linspace(-0.1, 0.2, 31)
    with pytest.raises(MeasureError, match="does not cover"):
        gm_deviation(voltage, 22e-6 * voltage, 0.15)


# ----------------------------------------------------------------------------
# Shift from a reference
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_shift_takes_the_larger_side(order):
    values = [1.05e6, 0.8e6][::order]
    assert worst_shift_pct(1e6, values) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_shift_per_step_takes_the_worse_end(order):
    values = [1.25e6, 0.9e6][::order]
    steps = [-67.0, 58.0][::order]
    assert worst_shift_pct(1e6, values, steps) == pytest.approx(25.0 / 67.0, rel=1e-9)


def test_shift_per_step_uses_the_size_of_a_negative_step():
    # the cold end moves least in total but most for each degree
    drift = worst_shift_pct(2e6, [2.04e6, 1.8e6], [-10.0, 58.0])
    assert drift == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("reference, values, steps, message", [
    (1e6, [], None, "no values"),
    (1e6, [1.1e6, float("nan")], None, "non-finite"),
    (0.0, [1.1e6], None, "non-zero"),
    (float("inf"), [1.1e6], None, "finite"),
    (1e6, [1.1e6, 0.9e6], [58.0], "2 values against 1 steps"),
    (1e6, [1.1e6], [0.0], "step"),
    (1e6, ["1.1 MHz"], None, "numbers"),
    (None, [1.1e6], None, "numbers"),
])
def test_shift_rejects_bad_inputs(reference, values, steps, message):
    with pytest.raises(MeasureError, match=message):
        worst_shift_pct(reference, values, steps)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_of_white_density():
    frequency = log_sweep(1e2, 1e7, 10)
    density = np.full(frequency.size, 100e-9)
    expected = 100e-9 * np.sqrt(1e6 - 1e3)
    assert integrated_noise(frequency, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-6)


def test_noise_of_flicker_density():
    frequency = log_sweep(1.0, 1e7, 7)
    density = 1e-6 / np.sqrt(frequency)
    expected = 1e-6 * np.sqrt(np.log(1e3))
    assert integrated_noise(frequency, density, 1e3, 1e6) == pytest.approx(expected, rel=1e-6)


def test_noise_band_edges_between_points():
    frequency = log_sweep(1e2, 1e7, 3)
    density = np.full(frequency.size, 50e-9)
    expected = 50e-9 * np.sqrt(2e5 - 3e3)
    assert integrated_noise(frequency, density, 3e3, 2e5) == pytest.approx(expected, rel=1e-6)


def test_noise_needs_full_band():
    frequency = log_sweep(1e4, 1e7, 10)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(frequency, np.full(frequency.size, 1e-8), 1e3, 1e6)


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------

def pole_loop(frequency, dc_gain, poles):
    loop = np.full(frequency.size, dc_gain, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    return loop


def expected_margin(dc_gain, poles):
    def magnitude(f):
        return abs(pole_loop(np.array([f]), dc_gain, poles)[0]) - 1.0
    unity = brentq(magnitude, 1.0, 1e12)
    return 180.0 - sum(np.degrees(np.arctan(unity / pole)) for pole in poles), unity


@pytest.mark.parametrize("poles", [(1e3, 2e6), (1e3, 1e5, 1e5)])
def test_phase_margin_of_pole_loops(poles):
    frequency = log_sweep(10.0, 1e10, 100)
    margin, unity = phase_margin(frequency, pole_loop(frequency, 1e3, poles))
    want_margin, want_unity = expected_margin(1e3, poles)
    assert margin == pytest.approx(want_margin, abs=0.2)
    assert unity == pytest.approx(want_unity, rel=2e-3)


def test_phase_margin_of_two_pole_loop_value():
    frequency = log_sweep(10.0, 1e10, 100)
    margin, _ = phase_margin(frequency, pole_loop(frequency, 1e3, (1e3, 1e6)))
    assert 50.0 < margin < 55.0


def test_phase_margin_rejects_inverted_loop():
    frequency = log_sweep(10.0, 1e10, 20)
    with pytest.raises(MeasureError, match="positive real"):
        phase_margin(frequency, -pole_loop(frequency, 1e3, (1e3, 1e6)))


def test_phase_margin_fails_without_crossing():
    frequency = log_sweep(10.0, 1e4, 20)
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(frequency, pole_loop(frequency, 1e3, (1e3, 1e6)))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settling_of_exponential():
    time = np.linspace(0.0, 20e-6, 20001)
    signal = np.where(time < 2e-6, 0.0, 1.0 - np.exp(-(time - 2e-6) / 1e-6))
    settle = settling_time(time, signal, 2e-6, 0.01, final=1.0)
    assert settle == pytest.approx(1e-6 * np.log(100.0), rel=1e-3)


def test_settling_uses_last_exit_from_band():
    time = np.linspace(0.0, 10e-6, 10001)
    signal = np.ones(time.size)
    signal[time < 1e-6] = 0.0
    signal[(time > 3e-6) & (time < 4e-6)] = 1.5
    signal[(time > 6e-6) & (time < 6.5e-6)] = 1.03
    settle = settling_time(time, signal, 1e-6, 0.02)
    assert settle == pytest.approx(5.5e-6, abs=2e-9)


def test_settling_fails_when_never_settled():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError, match="end of the record"):
        settling_time(time, np.sin(1e7 * time), 0.0, 0.01, final=0.5)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_prints_cutoff(cases):
    result = run_cli("f3db", cases / "rc_ac.txt", "--out", "v(out)", "--in", "v(in)")
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["f3db_mhz"] == pytest.approx(0.01, rel=2e-3)
    assert found["gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_cli_differential_gm(table_file):
    voltage = np.linspace(-0.2, 0.2, 401)
    current = 11e-6 * np.tanh(voltage / 0.5)
    path = table_file("v-sweep", voltage, {"i(voutp)": current, "i(voutn)": -current})
    result = run_cli("gm", path, "--out", "i(voutp)", "--outn", "i(voutn)", "--span", "0.15")
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["gm0_us"] == pytest.approx(44.0, rel=1e-3)
    assert found["gm_dev_pct"] == pytest.approx(100 * np.tanh(0.3) ** 2, rel=3e-3)


def test_cli_tone_and_gain(table_file):
    time, signal = nonuniform_tone(0.1, -70.0, -60.0)
    path = table_file("time", time, {"v(out)": 0.5 * signal, "v(in)": signal})
    result = run_cli("tone", path, "--out", "v(out)", "--in", "v(in)", "--freq", "1e5")
    assert result.returncode == 0, result.stderr
    found = figures_of(result.stdout)
    assert found["amp_mv"] == pytest.approx(50.0, rel=1e-3)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.3)
    assert found["gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_cli_glitch_after_the_second_edge(table_file):
    time, signal = nonuniform_tone(0.1, -70.0, -60.0, offset=0.0, periods=14)
    done = logic_wave([(1e-5, 2e-5), (5.1e-5, 1.0)], time)
    output = signal + 3e-3 * (time >= 5.15e-5)
    path = table_file("time", time, {"v(out)": output, "v(done)": done})
    result = run_cli("glitch", path, "--out", "v(out)", "--edge", "v(done)", "--rise", "2",
                     "--freq", "1e5", "--window", "2e-6", "--prefix", "retune_")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["retune_glitch_mv"] == pytest.approx(3.0, rel=1e-3)

    result = run_cli("glitch", path, "--out", "v(out)", "--edge", "v(done)", "--rise", "3",
                     "--freq", "1e5", "--window", "2e-6")
    assert result.returncode != 0
    assert "edge 3" in result.stderr


def test_cli_noise_pm_and_settle(table_file):
    frequency = log_sweep(1e2, 1e7, 10)
    noise = table_file("frequency", frequency, {"onoise_spectrum": np.full(frequency.size, 100e-9)}, "noise.txt")
    found = figures_of(run_cli("noise", noise).stdout)
    assert found["noise_uvrms"] == pytest.approx(99.95, rel=1e-4)

    frequency = log_sweep(10.0, 1e10, 50)
    loop = table_file("frequency", frequency, {"loop": pole_loop(frequency, 1e3, (1e3, 2e6))}, "loop.txt")
    found = figures_of(run_cli("pm", loop, "--out", "loop").stdout)
    assert found["pm_deg"] == pytest.approx(expected_margin(1e3, (1e3, 2e6))[0], abs=0.3)

    time = np.linspace(0.0, 20e-6, 2001)
    step = table_file("time", time, {"v(out)": 1.0 - np.exp(-time / 1e-6)}, "step.txt")
    found = figures_of(run_cli("settle", step, "--start", "0", "--tol", "0.01", "--final", "1").stdout)
    assert found["settle_us"] == pytest.approx(np.log(100.0), rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (("f3db", "nothere.txt"), "no such file"),
    (("f3db", "cases/rc_ac.txt", "--out", "v(outp)"), "no column"),
    (("tone", "cases/rc_ac.txt", "--out", "v(out)"), "--freq"),
    (("f3db", "cases/not_a_number.txt"), "not a number"),
])
def test_cli_fails_with_message(arguments, message):
    result = subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT / "tests",
                            capture_output=True, text=True, timeout=60,
                            env={"PYTHONPATH": str(ROOT), "PATH": ""})
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Appended tables
# ----------------------------------------------------------------------------
def test_appended_tables_read_in_order(tmp_path):
    path = tmp_path / "cell.txt"
    path.write_text(" v-sweep iout vb\n -0.1 1e-6 0.2\n 0.1 3e-6 0.2\n"
                    " v-sweep iout vb\n -0.1 2e-6 0.3\n 0.1 5e-6 0.3\n 0.2 6e-6 0.3\n")
    first, second = read_wrdata_blocks(path)
    assert list(first.column("iout")) == [1e-6, 3e-6]
    assert list(second.column("vb")) == [0.3, 0.3, 0.3]


@pytest.mark.parametrize("text, message", [
    (" 0.1 1e-6\n", "header"),
    (" v-sweep iout\n v-sweep iout\n 0.1 1e-6\n", "holds no rows"),
    ("", "holds no table"),
])
def test_appended_tables_refuse_bad_files(tmp_path, text, message):
    path = tmp_path / "cell.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata_blocks(path)


# ----------------------------------------------------------------------------
# Retune move
# ----------------------------------------------------------------------------

def _retune_record(move):
    time = np.linspace(0.0, 100e-6, 20001)
    tone = 0.5e-3 * np.cos(2 * np.pi * 2e5 * time)
    codes = np.where(time < 70e-6, 20, 18)
    level = 0.1 + 2e-3 * (codes - 18)
    kick = move * ((time > 46e-6) & (time < 47e-6))
    done = (((time > 2e-6) & (time < 40e-6)) | (time > 70e-6)).astype(float)
    return time, level + tone + kick, done, codes


def test_retune_move_cancels_the_tone():
    time, signal, done, codes = _retune_record(0.0)
    move, step = retune_move(time, signal, done, codes, 1e5, 40e-6, 2)
    assert move < 1e-6
    assert step == pytest.approx(2e-3, rel=1e-3)


def test_retune_move_finds_a_kick():
    time, signal, done, codes = _retune_record(0.3e-3)
    move, _ = retune_move(time, signal, done, codes, 1e5, 40e-6, 2)
    assert move == pytest.approx(0.3e-3, rel=1e-2)


def test_retune_move_without_a_code_change_fails():
    time, signal, done, _ = _retune_record(0.0)
    with pytest.raises(MeasureError):
        retune_move(time, signal, done, np.full(time.size, 20), 1e5, 40e-6, 2)
