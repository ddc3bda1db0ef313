import numpy as np
import pytest

from conftest import write_raw
from measure import noise, post
from measure.harmonics import MeasurementError
from measure.rawfile import Plot, RawFileError

FREQUENCY = np.array([1.59e9, 1.6e9, 1.61e9])
SHAPE = np.array([1.0, 0.9, 1.2])

# device totals in nV/sqrt(Hz): 3, 4 and 12 in xin and xgm add to 13, and rb at the top level to 85
DEVICES = {"q.xin.xq1.qnpn13g2": 3.0, "r.xin.xr2.rsil": 4.0, "r.xgm.xr1.rsub": 12.0, "rb": 84.0}
GENERATORS = {"q.xin.xq1.qnpn13g2_ic": 2.4, "q.xin.xq1.qnpn13g2_ib": 1.8, "r.xgm.xr1.rsub_thermal": 12.0}
GROUPS = {"input": ["xin"], "gm": ["xgm"]}


def noise_plot(devices=DEVICES, generators=GENERATORS, spectrum=85.0, unit=1e-9):
    vectors = {"onoise_spectrum": spectrum, "inoise_spectrum": spectrum / 40}
    vectors |= {f"onoise_{name}": value for name, value in (devices | generators).items()}
    columns = [FREQUENCY] + [value * unit * SHAPE for value in vectors.values()]
    return Plot("noise", "Noise Spectral Density Curves", "real", ["frequency"] + list(vectors), np.column_stack(columns))


def test_device_totals_leave_the_generators_out():
    totals = noise.device_totals(noise_plot())
    assert set(totals) == set(DEVICES)
    for name, value in DEVICES.items():
        assert totals[name] == pytest.approx(value * 1e-9 * SHAPE, rel=1e-12)


def test_by_instance_adds_powers():
    groups = noise.by_instance(noise.device_totals(noise_plot()), GROUPS)
    assert set(groups) == {"input", "gm", "other"}
    assert groups["input"] == pytest.approx(5e-9 * SHAPE, rel=1e-12)
    assert groups["gm"] == pytest.approx(12e-9 * SHAPE, rel=1e-12)
    assert groups["other"] == pytest.approx(84e-9 * SHAPE, rel=1e-12)
    rest = noise.by_instance(noise.device_totals(noise_plot()), {"gm": ["xgm"]})["other"]
    assert rest == pytest.approx(np.hypot(5, 84) * 1e-9 * SHAPE, rel=1e-12)


def test_instance_of_a_device():
    assert noise.instance_of("q.xin.xq1.qnpn13g2") == "xin"
    assert noise.instance_of("r.xgm.r1") == "xgm"
    assert noise.instance_of("rb") == "rb"


@pytest.mark.parametrize("unit", [1e-9, 1e-6])
def test_totals_that_do_not_add_up_fail(unit):
    with pytest.raises(MeasurementError, match="adds up"):
        noise.device_totals(noise_plot(spectrum=90.0, unit=unit))
    # amplitudes added instead of powers
    with pytest.raises(MeasurementError, match="adds up"):
        noise.device_totals(noise_plot(spectrum=sum(DEVICES.values()), unit=unit))
    with pytest.raises(MeasurementError, match="adds up"):
        noise.device_totals(noise_plot(devices={"q.xin.xq1.qnpn13g2": 3.0, "rb": 84.0}, unit=unit))


def test_plot_without_device_noise_fails():
    with pytest.raises(MeasurementError, match="no device noise"):
        noise.device_totals(noise_plot(devices={}, generators={}))


@pytest.mark.xfail(strict=True,
                   reason="a device whose name extends another's by an underscore (rb, rb_bias) is taken for its "
                          "generator; the sum check then fails the run rather than passing it")
def test_device_name_with_an_underscore_is_a_device():
    devices = {"rb": 84.0, "rb_bias": 13.0}
    totals = noise.device_totals(noise_plot(devices=devices, generators={}, spectrum=85.0))
    assert set(totals) == set(devices)


def test_noise_raw_file_cut_or_garbled_fails(tmp_path):
    plot = noise_plot()
    path = tmp_path / "noise.raw"
    write_raw(path, plot.name, plot.names, plot.data)
    assert set(noise.device_totals(post.plots_named(path, "Noise Spectral", 1)[0])) == set(DEVICES)

    blob = path.read_bytes()
    path.write_bytes(blob[:-20])
    with pytest.raises(RawFileError, match="cut off"):
        post.plots_named(path, "Noise Spectral", 1)
    path.write_bytes(blob.replace(b"No. Variables: ", b"No. Variables: 1x"))
    with pytest.raises(RawFileError, match="garbled"):
        post.plots_named(path, "Noise Spectral", 1)
