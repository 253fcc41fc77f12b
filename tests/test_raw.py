#------------------------------------------------------------------------------
# test_raw.py  -  kavs.raw on ngspice's files and damaged copies
#------------------------------------------------------------------------------
"""kavs.raw against raw files that ngspice wrote, and damaged copies of them."""

import glob
import os

import numpy as np
import pytest

from kavs.raw import RawError, read_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BAD = sorted(glob.glob(os.path.join(CASES, "bad_*.ngraw")))


@pytest.mark.parametrize("kind", ["bin", "ascii"])
def test_ngspice_file_reads_all_plots(kind):
    plots = read_raw(os.path.join(CASES, "ngspice_%s.ngraw" % kind))
    assert [p.plotname for p in plots] == [
        "Transient Analysis", "AC Analysis", "DC transfer characteristic"]
    tran, ac, dc = plots
    assert tran.flags == "real" and ac.flags == "complex" and dc.flags == "real"
    assert tran.names == ["time", "v(out)", "v(in)"]
    assert ac.names == ["frequency", "v(out)", "i(v1)"]
    assert dc.names == ["v(v-sweep)", "v(out)", "i(v1)"]
    assert (tran.npoints, ac.npoints, dc.npoints) == (73, 21, 5)
    assert ac.get("out").dtype == np.complex128 and tran.get("out").dtype == np.float64
    # Names: case-insensitive, bare node name, full name.
    assert tran.get("OUT") is tran.get("v(out)") is tran.vectors["v(out)"]
    assert ac.get("I(V1)") is ac.vectors["i(v1)"]
    np.testing.assert_allclose(dc.scale, [0, 0.25, 0.5, 0.75, 1.0])
    assert np.all(np.diff(tran.scale) > 0) and tran.scale[-1] == pytest.approx(5e-6)


def test_ngspice_ac_matches_rc():
    ac = read_raw(os.path.join(CASES, "ngspice_bin.ngraw"))[1]
    f = ac.scale.real
    assert np.all(ac.scale.imag == 0)
    h = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-9)          # R = 1k, C = 1n
    np.testing.assert_allclose(ac.get("out"), h, rtol=1e-9, atol=1e-12)


def test_binary_and_ascii_agree():
    b = read_raw(os.path.join(CASES, "ngspice_bin.ngraw"))
    a = read_raw(os.path.join(CASES, "ngspice_ascii.ngraw"))
    for pb, pa in zip(b, a):
        assert pb.names == pa.names
        for n in pb.names:
            np.testing.assert_allclose(pa.vectors[n], pb.vectors[n], rtol=1e-14, atol=1e-300)


def test_missing_vector_names_it():
    tran = read_raw(os.path.join(CASES, "ngspice_bin.ngraw"))[0]
    with pytest.raises(RawError, match="'h_ol'"):
        tran.get("h_ol")


def test_damaged_cases_are_present():
    # Each damage the generator makes; a lost file must not shrink the test below.
    kinds = {os.path.basename(p)[4:-6] for p in BAD}
    assert kinds == {"bin_cut_data", "bin_cut_byte", "bin_cut_record", "bin_cut_header",
                     "bin_trailing", "bin_more_points", "bin_no_flags",
                     "ascii_cut_point", "ascii_cut_record", "ascii_cut_number",
                     "ascii_cut_plot", "ascii_no_points", "ascii_nonnumeric", "ascii_nan",
                     "empty"}


@pytest.mark.parametrize("path", BAD, ids=[os.path.basename(p) for p in BAD])
def test_damaged_file_is_refused(path):
    with pytest.raises(RawError):
        read_raw(path)


def test_raw_error_is_value_error():
    assert issubclass(RawError, ValueError)


def test_missing_file_raises():
    with pytest.raises(OSError):
        read_raw(os.path.join(CASES, "no_such_file.ngraw"))
