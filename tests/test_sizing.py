# ============================================================================
# test_sizing.py   known-answer tests for the transconductor solver
# ============================================================================

import json
import shutil
from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import write_wrdata
from measure import MeasureError, gm_deviation
from sizing.fit import DEVICES, SOURCE_V, FitError, fit_device, fit_sweep_file, run_sweep, square_law
from sizing.solve import (
    Cell,
    SizingError,
    biquad_cutoff,
    code_to_vb,
    degenerated_current,
    gm_at_zero,
    gm_curvature,
    gm_curve,
    load_fit,
    optimum_r,
    output_current,
    report,
)

NOMINAL = Cell(k_n=55e-6, vt=0.6, theta=0.0, tail=18e-6, common_mode=1.3)


def plain_overdrive(cell, vb):
    # direct-pair overdrive at Vin = 0 from 2 a^2 + 2 (a - V_B)^2 = I_S / K_N
    return brentq(lambda a: 2 * a ** 2 + 2 * (a - vb) ** 2 - cell.tail / cell.k_n, vb, 2.0)


# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------

def test_code_to_vb_spans_the_trim():
    assert code_to_vb(0) == pytest.approx(0.2 * 40 / 71.5)
    assert code_to_vb(31.5) == pytest.approx(0.2)
    assert code_to_vb(63) == pytest.approx(0.2 * 103 / 71.5)


# ----------------------------------------------------------------------------
# Square-law cell
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 31.5, 63])
def test_square_law_cell_gives_two_k_vb(code):
    vb = code_to_vb(code)
    voltage, current = gm_curve(NOMINAL, vb)
    deviation, gm = gm_deviation(voltage, current, 0.15)
    assert gm == pytest.approx(2 * NOMINAL.k_n * vb, rel=1e-6)
    assert deviation < 1e-4


def test_square_law_cell_needs_no_resistor():
    assert optimum_r(NOMINAL) == 0.0


def test_output_current_sign_follows_input():
    assert output_current(NOMINAL, 0.1, 0.2) == pytest.approx(2 * 55e-6 * 0.2 * 0.1, rel=1e-6)
    assert output_current(NOMINAL, -0.1, 0.2) == pytest.approx(-2 * 55e-6 * 0.2 * 0.1, rel=1e-6)


def test_degenerated_current_solves_its_loop():
    k_n, theta, r, overdrive = 55e-6, 0.2, 2e3, 0.25
    current = degenerated_current(overdrive, k_n, theta, r)
    expected = brentq(lambda i: i - square_law(overdrive - r * i, k_n, theta), 0.0, 1e-3, xtol=1e-18)
    assert current == pytest.approx(expected, rel=1e-9)
    assert degenerated_current(-0.1, k_n, theta, r) == 0.0


# ----------------------------------------------------------------------------
# Mobility degradation
# ----------------------------------------------------------------------------

def test_small_theta_matches_first_order_expansion():
    # First order in theta: Gm(0) = K V_B (2 - 3 theta (2a - V_B)) and
    # G''m(0) = 9 K V_B theta / (2a - V_B), with a the direct overdrive.
    vb, theta = 0.2, 1e-3
    cell = replace(NOMINAL, theta=theta)
    spread = 2 * plain_overdrive(NOMINAL, vb) - vb
    assert gm_at_zero(cell, vb) == pytest.approx(NOMINAL.k_n * vb * (2 - 3 * theta * spread), rel=1e-5)
    assert gm_curvature(cell, vb) == pytest.approx(9 * NOMINAL.k_n * vb * theta / spread, rel=0.02)


def test_optimum_resistor_flattens_the_cell():
    cell = replace(NOMINAL, theta=0.2)
    plain = gm_deviation(*gm_curve(cell, 0.2), 0.15)[0]
    cell = replace(cell, r=optimum_r(cell))
    assert cell.r > 100.0
    assert abs(gm_curvature(cell, 0.2)) < 1e-6 * gm_at_zero(cell, 0.2)
    assert gm_deviation(*gm_curve(cell, 0.2), 0.15)[0] < plain / 3


def test_resistor_on_offset_pair_is_compressive():
    expansive = replace(NOMINAL, theta=0.2)
    assert gm_curvature(expansive, 0.2) > 0
    assert gm_curvature(replace(NOMINAL, r=2e3), 0.2) < 0


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_ideal_biquad_cuts_off_at_one_megahertz():
    assert biquad_cutoff() / 1e6 == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("gm, c1, c2", [(66e-6, 7.5e-12, 3.75e-12), (16.5e-6, 7.5e-12, 3.75e-12),
                                        (33e-6, 15e-12, 7.5e-12), (33e-6, 3.75e-12, 7.5e-12)])
def test_biquad_slips_move_the_cutoff(gm, c1, c2):
    assert abs(biquad_cutoff(gm, c1, c2) / 1e6 - 1.0) > 0.05


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def synthetic_sweep(path, k_n, vt, theta):
    gate = np.arange(SOURCE_V, SOURCE_V + 1.3001, 0.005)
    vectors = {f"id_{name}": square_law(gate - SOURCE_V - vt, k_n * w / l * 9 / 3.5, theta)
               for name, (w, l) in DEVICES.items()}
    return write_wrdata(path, "v-sweep", gate, vectors)


def test_fit_recovers_square_law(tmp_path):
    path = synthetic_sweep(tmp_path / "sweep.txt", 50e-6, 0.6, 0.15)
    fits = fit_sweep_file(path)
    assert fits["quad"].k_n == pytest.approx(50e-6, rel=1e-3)
    assert fits["quad"].vt == pytest.approx(0.6, abs=1e-3)
    assert fits["quad"].theta == pytest.approx(0.15, abs=2e-3)


def test_fit_rejects_garbled_sweep(tmp_path):
    path = synthetic_sweep(tmp_path / "sweep.txt", 50e-6, 0.6, 0.15)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit_sweep_file(path)


def test_fit_rejects_missing_or_wrong_sweep(tmp_path, cases):
    with pytest.raises(MeasureError, match="no such file"):
        fit_sweep_file(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="v-sweep"):
        fit_sweep_file(cases / "rc_ac.txt")


def test_fit_rejects_flat_sweep():
    vgs = np.linspace(0.0, 1.3, 261)
    with pytest.raises(FitError, match="never rises"):
        fit_device(vgs, np.zeros(vgs.size), 3.5, 9.0)


def test_solver_rejects_missing_or_bad_fit(tmp_path):
    with pytest.raises(SizingError, match="no fit file"):
        load_fit(tmp_path / "absent.json")
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"quad": {"k_n": "x"}}))
    with pytest.raises(SizingError, match="not a fit file"):
        load_fit(bad)


def test_solver_report_meets_nominal_gm(tmp_path):
    fits = {name: {"width": w, "length": l, "k_n": 40e-6 * w / l * 9 / 3.5, "vt": 0.6, "theta": 0.1}
            for name, (w, l) in DEVICES.items()}
    figures = report(fits, 27e-6)
    assert figures["gm0_us"] == pytest.approx(33.0, rel=1e-5)
    assert figures["quad_w_um"] == pytest.approx(3.5 * 82.5 / 40, rel=0.05)
    assert figures["gm_dev_pct_mid"] < figures["gm_dev_pct_mid_plain"]
    assert 0 < figures["beta"] < 20


# ----------------------------------------------------------------------------
# Real sweep
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_real_sweep_fits_nfet(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    fits = fit_sweep_file(run_sweep({"quad": DEVICES["quad"]}, tmp_path, timeout=30), {"quad": DEVICES["quad"]})
    quad = fits["quad"]
    assert 20e-6 < quad.k_n < 100e-6
    assert 0.4 < quad.vt < 0.8
    assert quad.rms_error < 0.02
