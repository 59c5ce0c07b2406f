# ============================================================================
# test_model.py   model equations, blocks and records
# ============================================================================
import json
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES
from measure.figures import tone_analysis
from measure.wrdata import MeasureError
from model import bench, biquad, blocks, calibration, cell, design, noise, records
from model.dac import Dac

SQUARE_LAW = cell.Cell(k=55e-6, theta=0.0, vb=0.2, tail=18.75e-6, k5=0.0, vov7=0.2, slope=0)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def test_theta_zero_gives_two_k_vb():
    gm = cell.transconductance(SQUARE_LAW, [0.0, 0.05])
    assert gm == pytest.approx([2 * 55e-6 * 0.2] * 2, rel=1e-6)


def test_gm_follows_vb_and_k():
    doubled = cell.transconductance(replace(SQUARE_LAW, vb=0.1, k=110e-6), [0.0])[0]
    assert doubled == pytest.approx(2 * 110e-6 * 0.1, rel=1e-6)


def test_mobility_degradation_bends_gm():
    bent = replace(SQUARE_LAW, theta=0.3)
    gm = cell.transconductance(bent, [0.0, 0.1])
    assert gm[0] < 2 * 55e-6 * 0.2
    assert gm[1] != pytest.approx(gm[0], rel=1e-4)


def test_degeneration_lowers_the_offset_pair():
    plain = cell.transconductance(replace(SQUARE_LAW, slope=1.3), [0.0])[0]
    degenerated = cell.transconductance(
        replace(SQUARE_LAW, slope=1.3, k5=100e-6, vov7=0.15), [0.0])[0]
    assert degenerated > plain


def test_known_curve_gives_its_deviation():
    voltage = np.linspace(-0.2, 0.2, 401)
    current = 20e-6 * (voltage + 0.5 * voltage ** 3)
    # Gm = g (1 + 1.5 v^2), 3.375% at 150 mV
    assert cell.deviation_pct(voltage, current) == pytest.approx(3.375, rel=1e-3)
    assert cell.deviation_pct(voltage, -current) == pytest.approx(3.375, rel=1e-3)


def test_odd_coefficients_of_a_known_polynomial():
    voltage = np.linspace(-0.2, 0.2, 81)
    current = 1e-5 * voltage - 3e-5 * voltage ** 3 + 2e-4 * voltage ** 5 + 1e-7
    c1, c3, c5 = cell.odd_coefficients(voltage, current, span=0.2)
    assert (c1, c3, c5) == pytest.approx((1e-5, -3e-5, 2e-4), rel=1e-6)


def test_fit_recovers_a_model_curve():
    truth = cell.Cell(k=60e-6, theta=0.4, vb=0.24, tail=18e-6, k5=200e-6, vov7=0.12)
    voltage = np.linspace(-0.2, 0.2, 17)
    current = -cell.output_current(truth, voltage)
    fitted, sign, rms = cell.fit([(voltage, current, truth.vb)], 27.0, start=replace(
        truth, k=57e-6, theta=0.37, k5=190e-6), evaluations=60)
    assert sign == -1.0
    assert rms < 1e-4
    assert cell.transconductance(fitted, [0.0])[0] == pytest.approx(
        cell.transconductance(truth, [0.0])[0], rel=1e-4)


# ----------------------------------------------------------------------------
# Biquad
# ----------------------------------------------------------------------------
IDEAL = biquad.Biquad(gm={name: 22e-6 for name in biquad.CELLS},
                      feed={name: 0.0 for name in biquad.CELLS},
                      c1=5e-12, c2=2.5e-12, loss1=0.0, loss2=0.0)


def test_ideal_biquad_cuts_off_at_one_megahertz():
    # maximally flat, so the -3 dB point is f0 = Gm / (2 pi sqrt(C1 C2))
    assert IDEAL.cutoff() == pytest.approx(0.99035e6, rel=1e-4)


@pytest.mark.parametrize("slip, ratio", [("gm", 2.0), ("c", 0.5)])
def test_factor_of_two_moves_the_cutoff(slip, ratio):
    if slip == "gm":
        changed = replace(IDEAL, gm={name: 44e-6 for name in biquad.CELLS})
    else:
        changed = replace(IDEAL, c1=10e-12, c2=5e-12)
    assert changed.cutoff() / IDEAL.cutoff() == pytest.approx(ratio, rel=1e-4)


def test_node_loss_lowers_the_dc_gain():
    lossy = replace(IDEAL, loss1=0.22e-6, loss2=0.22e-6)
    assert abs(lossy.transfer(1.0)) < abs(IDEAL.transfer(1.0)) == pytest.approx(1.0)


def test_hd3_of_a_known_cubic():
    # the measurement that the model's HD3 goes through
    time = np.linspace(0.0, 4e-5, 4 * 512 + 1)
    amplitude, cubic = 0.1, -2.0
    x = amplitude * np.sin(2 * np.pi * 1e5 * time)
    result = tone_analysis(time, x + cubic * x ** 3, 1e5, start=0.0)
    expected = abs(cubic * amplitude ** 3 / 4) / (amplitude + 3 * cubic * amplitude ** 3 / 4)
    assert result["hd3_dbc"] == pytest.approx(20 * np.log10(expected), abs=0.01)
    assert result["hd2_dbc"] < -150


def test_linear_biquad_makes_no_harmonic():
    curve = biquad.curve_spline(lambda v: v, 1.0)
    time, output = biquad.tone(IDEAL, curve, 0.2, 1e5)
    result = tone_analysis(time, output, 1e5, start=time[0])
    assert result["amplitude"] == pytest.approx(0.1 * abs(IDEAL.transfer(1e5)), rel=1e-6)
    assert result["hd3_dbc"] < -150


def test_filter_hd3_rises_12_db_per_doubling():
    curve = biquad.curve_spline(lambda v: v + 0.5 * v ** 3, 1.0)
    low = biquad.hd3_dbc(IDEAL, curve, 0.05, 1e5)
    high = biquad.hd3_dbc(IDEAL, curve, 0.1, 1e5)
    assert high - low == pytest.approx(12.04, abs=0.1)


# ----------------------------------------------------------------------------
# DAC and search
# ----------------------------------------------------------------------------
def linear_dac(step=7e-3):
    low = step * (np.arange(64) + 0.5)
    return Dac(low=low, high=low - step / 2)


def test_dac_step_and_half():
    dac = linear_dac()
    assert dac.step == pytest.approx(7e-3)
    assert dac.half_step == pytest.approx(0.5)
    assert np.max(np.abs(dac.inl_steps)) < 1e-9
    assert linear_dac(14e-3).step == pytest.approx(2 * dac.step)


def test_dac_refuses_a_short_or_falling_table():
    with pytest.raises(ValueError):
        Dac(low=np.arange(10.0), high=np.arange(10.0))
    with pytest.raises(ValueError):
        Dac(low=-np.arange(64.0), high=-np.arange(64.0))


def linear_loop(target_code):
    """A loop whose master Gm is 1 uS per code during the search (half on),
    with the target at a fractional code. The filter's V_B at a code sits
    half a step above the master's."""
    dac = linear_dac()
    cell_square = replace(SQUARE_LAW, k=1e-6 / (2 * 7e-3), tail=1e-3)
    gm_target = 2 * cell_square.k * (target_code * 7e-3)
    return calibration.Loop(cell=cell_square, sign=1.0, vb_high=dac.high, vb_low=dac.low,
                            cs=gm_target / 4e6, fclk=4e6, vref=0.1, dout_zero=0.0,
                            gain=0.02)


@pytest.mark.parametrize("target, code", [(20.3, 20), (20.7, 20), (21.05, 21), (0.2, 0),
                                          (62.9, 62), (41.45, 41)])
def test_search_puts_the_filter_within_half_a_step(target, code):
    loop = linear_loop(target)
    assert loop.balance_code() == pytest.approx(target, abs=0.02)
    assert loop.search() == code
    assert abs(code + 0.5 - target) <= 0.5


def test_search_with_offset_moves_one_code():
    loop = linear_loop(20.8)
    # 0.3 of a step, at 0.02 V per % and 1 uS per 20.8 uS
    shift = 0.3 * loop.gain * 100 / 20.8
    assert loop.search(offset=-shift) == 21
    assert loop.search(offset=shift) == 20


def test_pelgrom_and_ktc():
    assert calibration.pair_offset(16.0) == pytest.approx(1.679e-3, rel=1e-3)
    assert calibration.integrator_noise(2e-12, 2e-12, 1, 27) == pytest.approx(
        2 * np.sqrt(1.380649e-23 * 300.15 / 2e-12), rel=1e-9)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_noise_of_the_four_cells_at_dc():
    density = noise.output_density(IDEAL, [1e-3], [10e-9])
    # G1 and G3a at unit gain, G2 and G3b shorted by the lossless n1
    assert density[0] == pytest.approx(np.sqrt(2) * 10e-9, rel=1e-6)


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------
def test_missing_block_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.sweeps(tmp_path / "cell.txt")


@pytest.mark.parametrize("name", ["model_short_row.txt", "model_garbled.txt"])
def test_garbled_block_file_fails(name):
    with pytest.raises(MeasureError):
        bench.sweeps(CASES / name)


def test_sweep_without_vb_fails(tmp_path):
    path = tmp_path / "cell.txt"
    path.write_text(" v-sweep iout\n -0.1 1e-6\n 0.1 2e-6\n")
    with pytest.raises(MeasureError, match="no column 'vb'"):
        bench.sweeps(path)


def test_device_size_from_a_netlist():
    text = ".subckt pair a b\nXM1 d a s vss nfet w=16 l=1\n.ends\n"
    assert blocks.device_size(text, "pair", "XM1") == (16.0, 1.0)
    with pytest.raises(blocks.BlockError, match="no XM2"):
        blocks.device_size(text, "pair", "XM2")
    with pytest.raises(blocks.BlockError, match="no other"):
        blocks.device_size(text, "other", "XM1")


def test_partial_vb_table_fails():
    with pytest.raises(blocks.BlockError, match="2 codes"):
        blocks.read_vb_table((CASES / "model_vb_partial.log").read_text())


def test_missing_printed_value_fails():
    with pytest.raises(blocks.BlockError, match="cs_pf"):
        blocks.printed("dout_zero_mv = -1.0\n", "cs_pf")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.printed("cs_pf = nan-ish\n", "cs_pf")


def test_blocks_need_the_signoff_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.cell_deck([32])


def test_records_need_a_bench_run(tmp_path):
    with pytest.raises(records.RecordError, match="parameters.json"):
        records.load(tmp_path)
    (tmp_path / "parameters.json").write_text("{not json")
    with pytest.raises(records.RecordError, match="not JSON"):
        records.load(tmp_path)


# ----------------------------------------------------------------------------
# Loop table
# ----------------------------------------------------------------------------
def test_loop_table_layout(tmp_path):
    path = tmp_path / "loop.txt"
    design.loop_table(path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    names = [line.split()[0] for line in lines[:11]]
    assert names == ["fclk_hz", "vref_v", "cs_f", "ch_f", "packet_error", "integrating_cycles",
                     "integrator_offset_v", "comparator_offset_v", "noise_sigma_v",
                     "undecided_v", "codes"]
    rows = np.array([[float(word) for word in line.split()] for line in lines[11:]])
    assert rows.shape == (64, 3)
    assert np.all(np.diff(rows[:, 1]) > 0)
    gm_target = 4e6 * float(lines[2].split()[1])
    assert rows[0, 1] < gm_target < rows[-1, 1]
