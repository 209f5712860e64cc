"""Model card arithmetic."""

import math

import pytest

from bunvic.model import Bank, Ramp
from bunvic.simulate import SimulationError
from model.blocks import Pass
from model.card import quadratic, read_fitted, terms, write_fitted, Fit, RANGE0_INPUTS, RANGE1_INPUTS

TEMPS = (-20.0, 27.0, 105.0)
MICRO = 1e-6

# Typed pass: banks of 45 and 44 base units with binary bits, currents scaled along the swing
CHARGE_FACTOR = 1.25
DISCHARGE_FACTOR = 0.8
G = 50e-6
IOFF = 4e-9


def typed_pass() -> Pass:
    bits = tuple(MICRO * (1 << i) for i in range(5))
    return Pass(
        input_current=20 * MICRO,
        divider_volts=0.3,
        resistor_volts=0.301,
        charge=Bank(45 * MICRO, bits),
        feed=Bank(45 * MICRO, bits),
        discharge=Bank(44 * MICRO, bits),
        charge_factor=CHARGE_FACTOR,
        discharge_factor=DISCHARGE_FACTOR,
        ramp=Ramp(24e-12, 24.5e-12, 0.7, 0.3, 18e-9, 16e-9),
    )


def typed_sweep() -> dict[tuple[str, str], float]:
    """Divider at 0.2496 and 0.4992, and a charge current of G·va + IOFF before the ramp factor."""
    sweep = {}
    for v in RANGE0_INPUTS:
        sweep[("divider0", f"{v}")] = 0.2496 * v
        sweep[("charge0", f"{v}")] = (G * 0.2496 * v + IOFF) / CHARGE_FACTOR
    for v in RANGE1_INPUTS:
        sweep[("divider1", f"{v}")] = 0.4992 * v
    return sweep


# Quadratic fit

def polynomial(c0, c1, c2):
    return [c0 + c1 * (t - 27.0) + c2 * (t - 27.0) ** 2 for t in TEMPS]


def test_quadratic_absolute_of_exact_polynomial():
    print("quadratic: absolute terms of 3e-9 + 4e-11 dt + 5e-13 dt^2")
    value, first, second = quadratic(TEMPS, polynomial(3e-9, 4e-11, 5e-13), relative=False)
    assert value == pytest.approx(3e-9, rel=1e-9)
    assert first == pytest.approx(4e-11, rel=1e-9)
    assert second == pytest.approx(5e-13, rel=1e-9)


def test_quadratic_relative_of_exact_polynomial():
    print("quadratic: relative terms of 0.4 (1 - 5e-4 dt + 1e-7 dt^2)")
    value, first, second = quadratic(TEMPS, polynomial(0.4, 0.4 * -5e-4, 0.4 * 1e-7), relative=True)
    assert value == pytest.approx(0.4, rel=1e-12)
    assert first == pytest.approx(-5e-4, rel=1e-9)
    assert second == pytest.approx(1e-7, rel=1e-9)


def test_quadratic_through_more_points():
    temps = (-20.0, 0.0, 27.0, 60.0, 105.0)
    values = [2.0 - 0.01 * (t - 27.0) + 3e-5 * (t - 27.0) ** 2 for t in temps]
    assert quadratic(temps, values, relative=False) == pytest.approx((2.0, -0.01, 3e-5), rel=1e-9)


@pytest.mark.parametrize("c0", [0.0, -1e-9])
def test_quadratic_non_positive_relative_term_fails(c0):
    print(f"quadratic: a relative term of {c0:g} at 27 C must fail")
    with pytest.raises(SimulationError):
        quadratic(TEMPS, polynomial(c0, 1e-11, 1e-13), relative=True)


def test_quadratic_non_positive_absolute_term_is_kept():
    assert quadratic(TEMPS, polynomial(-2e-9, 1e-11, 0.0), relative=False)[0] == pytest.approx(-2e-9, rel=1e-9)


# Block terms

def test_terms_of_a_typed_pass():
    print("terms: typed pass and sweep")
    found = terms(typed_pass(), typed_sweep(), 27.0)

    # Divider, conductance and offset from the sweep
    assert found["a0"] == pytest.approx(0.2496, rel=1e-12)
    assert found["a1"] == pytest.approx(0.4992, rel=1e-12)
    assert found["g"] == pytest.approx(G, rel=1e-9)
    assert found["ioff"] == pytest.approx(IOFF, rel=1e-6)

    # Ramp terms straight from the pass
    assert found["swing"] == pytest.approx(0.4, rel=1e-12)
    assert found["cc"] == 24e-12
    assert found["cd"] == 24.5e-12
    assert found["th"] == 18e-9
    assert found["tl"] == 16e-9

    # Charge bank against itself at code 16: 61 units
    assert found["kc_base"] == pytest.approx(45 / 61, rel=1e-12)
    assert [found[f"kc_bit{i}"] for i in range(5)] == pytest.approx([(1 << i) / 61 for i in range(5)], rel=1e-12)
    assert found["kc"] == pytest.approx(1.0, rel=1e-12)

    # Discharge bank, 60 units at code 16, scaled by 0.8 against 1.25
    scale = DISCHARGE_FACTOR / (CHARGE_FACTOR * 61)
    assert found["kd_base"] == pytest.approx(44 * scale, rel=1e-12)
    assert [found[f"kd_bit{i}"] for i in range(5)] == pytest.approx([(1 << i) * scale for i in range(5)], rel=1e-12)
    assert found["kd"] == pytest.approx(60 * scale, rel=1e-12)


@pytest.mark.parametrize("key", [("divider0", "0.85"), ("charge0", "1.6"), ("divider1", "0.05")])
def test_terms_missing_sweep_value_fails(key):
    sweep = typed_sweep()
    del sweep[key]
    with pytest.raises(SimulationError):
        terms(typed_pass(), sweep, 27.0)


@pytest.mark.parametrize("number", [math.nan, math.inf])
def test_terms_non_finite_sweep_value_fails(number):
    sweep = typed_sweep()
    sweep[("charge0", "0.3")] = number
    with pytest.raises(SimulationError):
        terms(typed_pass(), sweep, 27.0)


# Fitted card files

CARD = ".model vfc_fitted vfc a0=0.249628855 g0=5.07965211e-05 g1=-0.000502887712 tref=27 vlogic=0.9"


def test_read_fitted_good_card(tmp_path):
    print("read_fitted: a good card")
    path = tmp_path / "vfc_fitted.model"
    path.write_text("* Fitted frequency model, corner ss_cold, 1.71 V, -20 C\n* generated\n" + CARD + "\n")
    corner, vdd, temp, fit = read_fitted(path)
    assert (corner, vdd, temp) == ("ss_cold", 1.71, -20.0)
    assert fit.parameters == {"a0": 0.249628855, "g0": 5.07965211e-05, "g1": -0.000502887712, "tref": 27.0, "vlogic": 0.9}


def test_read_fitted_reads_what_write_fitted_keeps(tmp_path):
    path = tmp_path / "vfc_fitted.model"
    parameters = {"a0": 0.249628855, "th0": 1.86255e-08, "ioff1": 3.96574167e-11}
    write_fitted(path, Fit(parameters, []), "ff_hot", 1.89, 105.0)
    corner, vdd, temp, fit = read_fitted(path)
    assert (corner, vdd, temp) == ("ff_hot", 1.89, 105.0)
    assert fit.parameters == parameters


@pytest.mark.parametrize(
    "text",
    [
        "* Fitted frequency model, corner tt, 1.8 V, 27 C\n.model vfc_fitted vfc a0=0.25 g0\n",
        "* Fitted frequency model, corner tt, 1.8 V, 27 C\n.model vfc_fitted vfc a0=0.25 g0=fast\n",
        "* Fitted frequency model, corner tt, 1.8 V, 27 C\n.model vfc_fitted vfc a0=0.25 =5e-05\n",
        "* Fitted frequency model, corner tt, 1.8 V, 27 C\n.model vfc_fitted vfc a0=nan\n",
        "* Fitted frequency model, corner tt, 1.8 V, 27 C\n" + CARD + "\n" + CARD + "\n",
        "* Fitted frequency model, corner tt, 1.8 V, 27 C\n",
    ],
)
def test_read_fitted_garbled_card_fails(tmp_path, text):
    path = tmp_path / "vfc_fitted.model"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_fitted(path)


@pytest.mark.parametrize("first", ["", "* Generated by the fit bench\n", "* Fitted frequency model, corner tt\n"])
def test_read_fitted_missing_header_fails(tmp_path, first):
    path = tmp_path / "vfc_fitted.model"
    path.write_text(first + CARD + "\n")
    with pytest.raises(SimulationError):
        read_fitted(path)


def test_read_fitted_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_fitted(tmp_path / "vfc_fitted.model")
