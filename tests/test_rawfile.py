import numpy as np
import pytest

from measure import rawfile


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_transient_reads_in_both_formats(cases, kind):
    plot = rawfile.read_plot(cases / f"rc_tran_{kind}.raw", "Transient")
    assert plot.names == ["time", "v(a)", "v(b)"]
    time = plot.scale
    assert time[-1] == pytest.approx(1e-9)
    assert np.allclose(plot["v(a)"], np.sin(2 * np.pi * 1e9 * time), atol=1e-6)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ac_response_matches_the_rc_pole(cases, kind):
    plot = rawfile.read_plot(cases / f"rc_ac_{kind}.raw", "AC")
    frequency = plot.scale.real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(plot["v(b)"], expected, rtol=1e-6)


def test_binary_and_ascii_agree(cases):
    binary = rawfile.read_plot(cases / "rc_tran_binary.raw")
    ascii = rawfile.read_plot(cases / "rc_tran_ascii.raw")
    assert np.allclose(binary.data, ascii.data, rtol=1e-12)


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw", "rc_ac_ascii.raw"])
def test_truncated_file_raises(cases, tmp_path, name):
    blob = (cases / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(blob[: len(blob) - 40])
    with pytest.raises(rawfile.RawFileError, match="cut off|garbled"):
        rawfile.read(cut)


def test_garbled_header_raises(cases, tmp_path):
    text = (cases / "rc_tran_ascii.raw").read_text().replace("No. Points: ", "No. Points: x")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text)
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(garbled)


def test_garbled_number_raises(cases, tmp_path):
    lines = (cases / "rc_tran_ascii.raw").read_text().split("\n")
    index = lines.index("Values:") + 3
    lines[index] = "\t0.00000e+00q"
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(lines))
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(garbled)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")


def test_missing_plot_and_vector(cases):
    with pytest.raises(rawfile.RawFileError, match="no plot"):
        rawfile.read_plot(cases / "rc_ac_ascii.raw", "Transient")
    with pytest.raises(KeyError):
        rawfile.read_plot(cases / "rc_ac_ascii.raw")["v(c)"]
