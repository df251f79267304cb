import math
from pathlib import Path

import numpy as np
import pytest

from figrix.spicedata import read_figures, read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"

TAU = 1e-9  # 1 kohm, 1 pF
T_STEP = 1e-9
T_RAMP = 10e-12


def rc_output(time):
    # step response of the RC case to its 10 ps ramp, valid after the ramp
    scale = (TAU / T_RAMP) * math.expm1(T_RAMP / TAU)
    return 1 - scale * np.exp(-(time - T_STEP) / TAU)


# TRANSIENT TABLE

def test_transient_columns():
    data = read_wrdata(CASES / "rc_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(vin)"]
    assert all(not np.iscomplexobj(values) for values in data.values())
    assert data["time"][0] == 0
    assert data["time"][-1] == pytest.approx(8e-9)
    assert np.all(np.diff(data["time"]) > 0)


def test_transient_values_follow_rc():
    data = read_wrdata(CASES / "rc_tran.txt")
    time = data["time"]
    window = (time > 1.5e-9) & (time < 5.9e-9)
    assert np.allclose(data["v(out)"][window], rc_output(time[window]), atol=2e-3)
    assert np.allclose(data["v(in)"][window], 1.0)


def test_transient_branch_current_is_negative_while_charging():
    data = read_wrdata(CASES / "rc_tran.txt")
    index = np.searchsorted(data["time"], 3e-9)
    resistor_current = (data["v(in)"][index] - data["v(out)"][index]) / 1e3
    assert resistor_current > 1e-4
    assert data["i(vin)"][index] == pytest.approx(-resistor_current, rel=1e-3)


# AC TABLE

def test_ac_complex_columns():
    data = read_wrdata(CASES / "rc_ac.txt")
    assert list(data) == ["frequency", "v(port)", "v(out)", "mag(v(out))", "i(vin)"]
    assert not np.iscomplexobj(data["frequency"])
    assert np.iscomplexobj(data["v(port)"])
    assert not np.iscomplexobj(data["mag(v(out))"])
    assert data["frequency"][0] == pytest.approx(1e7)
    assert data["frequency"][-1] == pytest.approx(1e10)


def test_ac_real_and_imaginary_in_order():
    data = read_wrdata(CASES / "rc_ac.txt")
    omega = 2 * np.pi * data["frequency"]
    port = 100 / (1 + 1j * omega * 100 * 1e-12)
    lowpass = 1 / (1 + 1j * omega * TAU)
    assert np.allclose(data["v(port)"], port, rtol=1e-6)
    assert np.allclose(data["v(out)"], lowpass, rtol=1e-6)
    assert np.allclose(data["mag(v(out))"], np.abs(data["v(out)"]), rtol=1e-6)


# HEADER FORMS

def test_names_with_spaces_and_long_names():
    data = read_wrdata(CASES / "rc_tran_expressions.txt")
    assert list(data) == ["time", "v(in) - v(out)", "v(out)*1e3", "v(in)-v(out)+0*v(out)"]


# REFUSED FILES

@pytest.mark.parametrize(
    "name, message",
    [
        ("does_not_exist.txt", "not found"),
        ("empty.txt", "empty"),
        ("rc_tran_header_only.txt", "no data rows"),
        ("rc_tran_no_vecnames.txt", "wr_vecnames"),
        ("rc_tran_no_singlescale.txt", "wr_singlescale"),
        ("rc_tran_short_row.txt", "columns"),
        ("rc_tran_nan.txt", "not finite"),
        ("rc_tran_text_row.txt", "unparsed row"),
        ("rc_tran_twice.txt", "written twice"),
        ("rc_tran_bad_header.txt", "does not name the 4 data columns"),
    ],
)
def test_bad_tables_fail(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


# FIGURES

def test_figures_from_ngspice_log():
    figures = read_figures((CASES / "rc_figures.log").read_text())
    assert figures == {
        "t_rise": pytest.approx(1.698108e-9),
        "t_delay": pytest.approx(6.931079e-10),
        "stored_pj": pytest.approx(0.5),
        "eye_mv": pytest.approx(123.4),
    }


def test_failed_measure_is_an_error():
    with pytest.raises(ValueError, match="t_never"):
        read_figures((CASES / "rc_figures_failed.log").read_text())


@pytest.mark.parametrize(
    "text, message",
    [
        ("gain_db = high\n", "no number"),
        ("gain_db = nan\n", "not finite"),
        ("gain_db = 3\ngain_db = 4\n", "twice"),
        ("nothing to see\n", "no 'name = number'"),
        ("", "no 'name = number'"),
    ],
)
def test_bad_figures_fail(text, message):
    with pytest.raises(ValueError, match=message):
        read_figures(text)


# WIDER FIELDS (numdgt above 8)

@pytest.mark.parametrize("name", ["wide_numdgt10.txt", "wide_numdgt12.txt"])
def test_wider_fields_give_bare_names(name):
    data = read_wrdata(CASES / name)
    assert list(data) == ["time", "v(a)", "v(b)", "v(a)-v(b)"]
    assert np.allclose(data["v(a)"] - data["v(b)"], data["v(a)-v(b)"], atol=1e-9)
    quarter = np.argmin(np.abs(data["time"] - 0.25e-9))
    assert data["v(a)"][quarter] == pytest.approx(1.0, abs=0.01)


def test_wider_fields_join_complex_pairs():
    data = read_wrdata(CASES / "wide_ac_numdgt12.txt")
    assert list(data) == ["frequency", "v(b)"]
    expected = 1 / (1 + 2j * np.pi * data["frequency"] * 1e3 * 1e-12)
    assert np.allclose(data["v(b)"], expected, rtol=1e-6)


def test_long_names_run_on_without_shifting_the_others():
    data = read_wrdata(CASES / "wide_long_names.txt")
    assert list(data) == ["time", "v(in)", "i(v.xblock.vsupply_interpolators)", "v(b)",
                          "i(v.xbottom_of_the_stack.vsupply_interpolators)", "i(vin)"]
    assert np.allclose(data["i(v.xblock.vsupply_interpolators)"], data["v(in)"] / 1e3, atol=1e-12)
    assert np.allclose(data["i(v.xbottom_of_the_stack.vsupply_interpolators)"], data["v(b)"] / 1e3, atol=1e-12)
