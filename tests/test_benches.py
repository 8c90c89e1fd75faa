"""Known-answer tests of the loop and dc benches, and of riosize.ngspice, run with ngspice directly.

Each bench test writes a wrapper deck in its tmp folder: the rendered bench's title line, the
parameters signoff would give (.param vdd cload yield_*), an .include of an ideal DUT from
tests/cases/benches/ (a test circuit with the cell's six ports, not the block), then the rest of
the rendered bench. Figures are held to the hand calculation written beside each test.
"""
import re
import shutil
from pathlib import Path

import pytest

from riosize import ngspice
from riosize.errors import InputError
from riosize.render import render_bench

CASES = Path(__file__).parent / "cases" / "benches"
LOOP = ("dc_gain_db", "gbw_hz", "pm_deg", "pass")
LOOSE = dict(yield_gain_min_db=0, yield_gbw_min_hz=1, yield_pm_min_deg=0)


def run_bench(tmp_path, bench, dut, want, **params):
    body = render_bench(bench, tmp_path / f"{bench}.body.sp", cell=dut).read_text()
    title, rest = body.split("\n", 1)
    p = " ".join(f"{k}={v}" for k, v in dict(vdd=1.5, cload="5p", iref="10u", **params).items())
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.param {p}\n.include {CASES / dut}.sp\n{rest}")
    return ngspice.run(deck, want, folder=tmp_path)


def near(x, ref, tol):
    return abs(x - ref) <= tol * abs(ref)


def check_loop(f, a0, gbw, pm):
    """|T| at 1 Hz compared as a plain ratio (2% = 0.17 dB), the crossing and PM within 2%."""
    assert near(10 ** (f["dc_gain_db"] / 20), a0, 0.02), f
    assert near(f["gbw_hz"], gbw, 0.02), f
    assert near(f["pm_deg"], pm, 0.02), f


def test_loop_one_pole(tmp_path):
    # amp_1pole: T = A0 / (1 + jf/p1), A0 = gm R1 = 1 mS x 1 Meg = 1000 (60.00 dB),
    #   p1 = 1 / (2 pi x 1 Meg x 15.9155 pF) = 10.000 kHz.
    #   |T| = 1 at f = p1 sqrt(A0^2 - 1) = 10 kHz x 999.9995 = 9.99999 MHz (about A0 p1).
    #   PM = 180 - atan(f/p1) = 90 + atan(1/999.9995) = 90 + 0.057 = 90.057 deg.
    check_loop(run_bench(tmp_path, "loop", "amp_1pole", LOOP, **LOOSE), 1000, 9.99999e6, 90.057)


def test_loop_two_poles(tmp_path):
    # amp_2pole: T = A0 / ((1 + jf/p1)(1 + jf/p2)), A0 = 1000, p1 = 10.000 kHz, p2 = 1 / (2 pi x
    #   1 k x 15.9155 pF) = 10.000 MHz = A0 p1.
    #   |T| = 1: (1 + (f/p1)^2)(1 + (f/p2)^2) = A0^2. With f >> p1, f/p1 = A0 f/p2, so with
    #   x = (f/p2)^2: x (1 + x) = 1, x = (sqrt 5 - 1)/2 = 0.618, f = 0.7862 p2 = 7.862 MHz
    #   (the whole quartic, 1 kept beside (f/p1)^2: 7.8615 MHz).
    #   PM = 180 - atan(f/p1) - atan(f/p2) = 180 - 89.927 - 38.173 = 51.90 deg.
    #   A factor of 2 in p2 moves these to 9.10 MHz, 65.6 deg (p2 = 20 MHz) or 6.25 MHz, 38.8 deg
    #   (p2 = 5 MHz); a sign swap of T moves the phase by 180 deg.
    check_loop(run_bench(tmp_path, "loop", "amp_2pole", LOOP, **LOOSE), 1000, 7.8615e6, 51.90)


def test_loop_finite_input_and_output_resistance(tmp_path):
    # amp_rio: source A (INP - INN), A = 1000, behind Ro = 1 Meg; CL = 5 pF on OUT; Ri = 1 Meg at INN.
    #   Return ratio of the source: T = A Ri / (Ri + Ro + jw Ri Ro CL)
    #   = 500 / (1 + jf/pr), A Ri/(Ri + Ro) = 500 (53.98 dB), pr = 1/(2 pi x 0.5 Meg x 5 pF) = 63.66 kHz.
    #   |T| = 1 at pr sqrt(500^2 - 1) = 31.83 MHz; PM = 90 + atan(1/500) = 90.115 deg.
    #   The voltage injection alone reads A + Ro/Ri = 1001 (60.0 dB): this case needs the current one.
    check_loop(run_bench(tmp_path, "loop", "amp_rio", LOOP, **LOOSE), 500, 31.83e6, 90.115)


# amp_2pole's figures (test_loop_two_poles): 60.00 dB, 7.8615 MHz, 51.90 deg; each bound is set
# just above (pass 0) and just below (pass 1) its figure, the other two bounds loose.
@pytest.mark.parametrize("bound,known,step", [("yield_gain_min_db", 60.0, 0.1),
                                              ("yield_gbw_min_hz", 7.8615e6, 0.01 * 7.8615e6),
                                              ("yield_pm_min_deg", 51.90, 0.5)])
@pytest.mark.parametrize("side,want", [(+1, 0), (-1, 1)])
def test_loop_pass(tmp_path, bound, known, step, side, want):
    params = dict(LOOSE, **{bound: known + side * step})
    assert run_bench(tmp_path, "loop", "amp_2pole", LOOP, **params)["pass"] == want


@pytest.mark.parametrize("vos_mv", [5, -5])
def test_dc_offset(tmp_path, vos_mv):
    # buf_dc: OUT = A/(1 + A) (VCM + vos), A = 1e6, VCM = 0.75 V:
    #   offset = vos - (0.75 V + vos)/(1 + A) = vos - 0.76 uV, so +5 mV reads +4.9992 mV.
    f = run_bench(tmp_path, "dc", "buf_dc", ("offset_mv",), dut_vos=f"{vos_mv}m", dut_rdd="15k")
    assert near(f["offset_mv"], vos_mv, 0.01), f


@pytest.mark.parametrize("rdd,idd_ua", [("15k", 110.0), ("150k", 20.0)])
def test_dc_idd(tmp_path, rdd, idd_ua):
    # buf_dc: RDD across VDD = 1.5 V draws 1.5 V / 15 k = 100 uA (150 k: 10 uA), plus the bench's
    #   10 uA reference IREF from VDD: 110 uA (20 uA). EA's output current returns to VSS and CL
    #   draws none at DC, so nothing else comes from VDD.
    f = run_bench(tmp_path, "dc", "buf_dc", ("idd_ua",), dut_vos="0", dut_rdd=rdd)
    assert near(f["idd_ua"], idd_ua, 0.01), f


def copy_case(tmp_path, name):
    return Path(shutil.copy(CASES / name, tmp_path / name))


def in_folder(tmp_path):
    return re.escape(str(tmp_path.resolve()))


def test_ngspice_reads_figures(tmp_path):
    assert ngspice.run(copy_case(tmp_path, "figures.sp"), ("va_v",))["va_v"] == pytest.approx(0.5)


def test_ngspice_garbled_line_fails(tmp_path):
    with pytest.raises(RuntimeError, match=in_folder(tmp_path)):
        ngspice.run(copy_case(tmp_path, "garbled.sp"), ("va",))


def test_ngspice_failed_measure_fails(tmp_path):
    with pytest.raises(RuntimeError, match=in_folder(tmp_path) + ".*f3db_hz"):
        ngspice.run(copy_case(tmp_path, "nocross.sp"), ("f3db_hz",))


def test_ngspice_missing_deck_fails(tmp_path):
    with pytest.raises(InputError, match="nothere.sp"):
        ngspice.run(tmp_path / "nothere.sp")


def test_ngspice_absent_figure_fails(tmp_path):
    with pytest.raises(RuntimeError, match="vb_v missing"):
        ngspice.run(copy_case(tmp_path, "figures.sp"), ("va_v", "vb_v"))


def test_ngspice_figure_not_a_number_fails(tmp_path):
    with pytest.raises(RuntimeError, match="nan_v is not a number"):
        ngspice.run(copy_case(tmp_path, "figures.sp"), ("nan_v",))


def test_ngspice_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(InputError, match="ngspice: not found"):
        ngspice.run(copy_case(tmp_path, "figures.sp"), ("va_v",))
