"""tester/raw.py on synthetic and real ngspice raw files, and on damaged ones."""

import numpy as np
import pytest

import make_cases
from tester.raw import (GarbledRawFile, MissingRawFile, RawFileError, TruncatedRawFile,
                        find_plot, read_raw)


def test_binary_and_ascii_agree_complex_ac_and_op(cases):
    b = read_raw(cases / "ac_butter.bin.raw")
    a = read_raw(cases / "ac_butter.ascii.raw")
    assert [p.plotname for p in b] == ["AC Analysis", "Operating Point"]
    assert [p.plotname for p in a] == ["AC Analysis", "Operating Point"]
    for pb, pa in zip(b, a):
        assert pb.names == pa.names
        for n in pb.names:
            np.testing.assert_allclose(pb[n], pa[n], rtol=1e-14, atol=0)
    ac = find_plot(b, "AC")
    assert ac.complex and ac.scale.dtype == float
    assert ac["v(outp)"].dtype == complex
    f = ac.scale
    want = make_cases.butterworth(f)
    got = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(inp_s)"] - ac["v(inn_s)"])
    np.testing.assert_allclose(got, want, rtol=1e-12)
    op = find_plot(a, "Operating Point")
    assert not op.complex and op["v(inp_s)"][0] == 0.9


def test_real_transient_and_noise_plots(cases):
    tr = find_plot(read_raw(cases / "tran_cubic.bin.raw"), "Transient")
    assert tr.names == ["time", "v(outp)", "v(outn)"]
    assert tr.scale.size == 2405 and tr["outp"].dtype == float   # v(x) found as x too
    plots = read_raw(cases / "noise_white_flicker.bin.raw")
    nz = find_plot(plots, "Noise Spectral Density")
    assert np.allclose(nz["onoise_spectrum"] ** 2, make_cases.NA + make_cases.NB / nz.scale)
    assert "onoise_total" in find_plot(plots, "Integrated Noise")


def test_real_ngspice_files_binary_and_ascii(cases):
    b = read_raw(cases / "rc_ngspice.bin.raw")
    a = read_raw(cases / "rc_ngspice.ascii.raw")
    names = ["AC Analysis", "Transient Analysis", "Noise Spectral Density Curves",
             "Integrated Noise"]
    assert [p.plotname for p in b] == names
    assert [p.plotname for p in a] == names
    for pb, pa in zip(b, a):
        for n in pb.names:
            # ngspice's ascii values carry 16 significant digits
            np.testing.assert_allclose(pb[n], pa[n], rtol=1e-14, atol=1e-300)
    assert "made by tests/cases/make_rc.sh" in b[0].title


def test_missing_file(tmp_path):
    with pytest.raises(MissingRawFile, match="missing"):
        read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("name, kind", [
    ("truncated.bin.raw", TruncatedRawFile),
    ("truncated.ascii.raw", TruncatedRawFile),
    ("garbled_header.raw", GarbledRawFile),
    ("garbled_values.ascii.raw", GarbledRawFile),
    ("not_a_raw_file.raw", GarbledRawFile),
])
def test_damaged_files(cases, name, kind):
    with pytest.raises(kind) as info:
        read_raw(cases / name)
    assert isinstance(info.value, RawFileError)
    assert name in str(info.value)


def test_empty_and_trailing_bytes(tmp_path, cases):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(TruncatedRawFile):
        read_raw(empty)
    extra = tmp_path / "extra.raw"
    extra.write_bytes((cases / "ac_butter.bin.raw").read_bytes() + b"\x00\x17garbage")
    with pytest.raises(GarbledRawFile):
        read_raw(extra)


def test_ascii_cut_inside_last_value(tmp_path, cases):
    text = (cases / "ac_butter.ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:-4])   # the last number loses digits and its newline
    with pytest.raises(TruncatedRawFile):
        read_raw(cut)


def test_find_plot_refuses_missing_analysis(cases):
    with pytest.raises(GarbledRawFile, match="Transient"):
        find_plot(read_raw(cases / "ac_butter.bin.raw"), "Transient Analysis")
