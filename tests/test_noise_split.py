import numpy as np
import pytest

from conftest import CASES, write_raw
from measure import noise, post, rawfile
from measure.harmonics import MeasurementError
from measure.rawfile import Plot, RawFileError

FREQUENCY = np.array([1.59e9, 1.6e9, 1.61e9])
SHAPE = np.array([1.0, 0.9, 1.2])

# device totals in nV/sqrt(Hz): 3, 4 and 12 in xin and xgm add to 13, and rb at the top level to 85
DEVICES = {"q.xin.xq1.qnpn13g2": 3.0, "r.xin.xr2.rsil": 4.0, "r.xgm.xr1.rsub": 12.0, "rb": 84.0}
XIN_GENERATORS = {"q.xin.xq1.qnpn13g2_ic": 2.4, "q.xin.xq1.qnpn13g2_ib": 1.8}
GENERATORS = XIN_GENERATORS | {"r.xgm.xr1.rsub_thermal": 12.0}
CASES_LISTING = CASES / "underscore_listing.txt"
GROUPS = {"input": ["xin"], "gm": ["xgm"]}


def noise_plot(devices=DEVICES, generators=GENERATORS, spectrum=85.0, unit=1e-9):
    vectors = {"onoise_spectrum": spectrum, "inoise_spectrum": spectrum / 40}
    vectors |= {f"onoise_{name}": value for name, value in (devices | generators).items()}
    columns = [FREQUENCY] + [value * unit * SHAPE for value in vectors.values()]
    return Plot("noise", "Noise Spectral Density Curves", "real", ["frequency"] + list(vectors), np.column_stack(columns))


def test_device_totals_leave_the_generators_out():
    totals = noise.device_totals(noise_plot(), DEVICES)
    assert set(totals) == set(DEVICES)
    for name, value in DEVICES.items():
        assert totals[name] == pytest.approx(value * 1e-9 * SHAPE, rel=1e-12)


def test_by_instance_adds_powers():
    groups = noise.by_instance(noise.device_totals(noise_plot(), DEVICES), GROUPS)
    assert set(groups) == {"input", "gm", "other"}
    assert groups["input"] == pytest.approx(5e-9 * SHAPE, rel=1e-12)
    assert groups["gm"] == pytest.approx(12e-9 * SHAPE, rel=1e-12)
    assert groups["other"] == pytest.approx(84e-9 * SHAPE, rel=1e-12)
    rest = noise.by_instance(noise.device_totals(noise_plot(), DEVICES), {"gm": ["xgm"]})["other"]
    assert rest == pytest.approx(np.hypot(5, 84) * 1e-9 * SHAPE, rel=1e-12)


def test_instance_of_a_device():
    assert noise.instance_of("q.xin.xq1.qnpn13g2") == "xin"
    assert noise.instance_of("r.xgm.r1") == "xgm"
    assert noise.instance_of("rb") == "rb"


@pytest.mark.parametrize("unit", [1e-9, 1e-6])
def test_totals_that_do_not_add_up_fail(unit):
    with pytest.raises(MeasurementError, match="adds up"):
        noise.device_totals(noise_plot(spectrum=90.0, unit=unit), DEVICES)
    # amplitudes added instead of powers
    with pytest.raises(MeasurementError, match="adds up"):
        noise.device_totals(noise_plot(spectrum=sum(DEVICES.values()), unit=unit), DEVICES)
    with pytest.raises(MeasurementError, match="adds up"):
        noise.device_totals(noise_plot(devices={"q.xin.xq1.qnpn13g2": 3.0, "rb": 84.0}, generators=XIN_GENERATORS, unit=unit),
                            ["q.xin.xq1.qnpn13g2", "rb"])


def test_plot_without_device_noise_fails():
    with pytest.raises(MeasurementError, match="no noise of the listed devices"):
        noise.device_totals(noise_plot(devices={}, generators={}), DEVICES)
    with pytest.raises(MeasurementError, match="no noise of the listed devices"):
        noise.device_totals(noise_plot(), [])


def test_device_name_with_an_underscore_is_a_device():
    devices = {"rb": 84.0, "rb_bias": 13.0}
    totals = noise.device_totals(noise_plot(devices=devices, generators={}, spectrum=85.0), devices)
    assert set(totals) == set(devices)


@pytest.mark.parametrize("devices", [{"rb": 5.0, "rb_bias": 12.0}, {"rb_bias": 12.0, "rb": 5.0}])
def test_generators_beside_an_underscored_device(devices):
    generators = {"rb_thermal": 3.0, "rb_1overf": 4.0, "rb_bias_thermal": 12.0, "rb_bias_1overf": 0.0}
    if next(iter(devices)) == "rb_bias":
        generators = dict(reversed(generators.items()))
    plot = noise_plot(devices=devices, generators=generators, spectrum=13.0)
    totals = noise.device_totals(plot, list(devices))
    assert set(totals) == {"rb", "rb_bias"}
    assert totals["rb"] == pytest.approx(5e-9 * SHAPE, rel=1e-12)
    assert totals["rb_bias"] == pytest.approx(12e-9 * SHAPE, rel=1e-12)


def test_vector_of_an_unlisted_device_fails():
    with pytest.raises(MeasurementError, match="neither a listed device"):
        noise.device_totals(noise_plot(generators=GENERATORS | {"q.xgm.xq2.qnpn13g2_ic": 0.0}), DEVICES)
    with pytest.raises(MeasurementError, match="neither a listed device"):
        noise.device_totals(noise_plot(), ["q.xin.xq1.qnpn13g2", "r.xin.xr2.rsil", "rb"])


def test_ngspice_names_of_underscored_devices(cases):
    # 1k from the source to out, 2k and 5k from out to ground, at 27 C
    plot = rawfile.read_plot(cases / "underscore_noise.raw", "Noise Spectral")
    totals = noise.device_totals(plot, noise.listed_devices(cases / "underscore_listing.txt"))
    assert set(totals) == {"rb", "rb_bias", "r.xsub.r_x"}
    four_kt = 4 * 1.380649e-23 * 300.15
    node = 1 / (1 / 1e3 + 1 / 2e3 + 1 / 5e3)
    for device, ohms in (("rb", 1e3), ("rb_bias", 2e3), ("r.xsub.r_x", 5e3)):
        assert totals[device] == pytest.approx(np.sqrt(four_kt / ohms) * node, rel=1e-3)


def test_listing_missing_or_without_devices_fails(tmp_path):
    assert noise.listed_devices(CASES_LISTING) >= {"rb", "rb_bias", "r.xsub.r_x", "v1", "c.xsub.c1"}
    with pytest.raises(MeasurementError, match="No such file"):
        noise.listed_devices(tmp_path / "missing.txt")
    (tmp_path / "garbled.txt").write_text("\t* title\n  3 : .end\nrb in out 1k\n")
    with pytest.raises(MeasurementError, match="lists no devices"):
        noise.listed_devices(tmp_path / "garbled.txt")


def test_noise_raw_file_cut_or_garbled_fails(tmp_path):
    plot = noise_plot()
    path = tmp_path / "noise.raw"
    write_raw(path, plot.name, plot.names, plot.data)
    assert set(noise.device_totals(post.plots_named(path, "Noise Spectral", 1)[0], DEVICES)) == set(DEVICES)

    blob = path.read_bytes()
    path.write_bytes(blob[:-20])
    with pytest.raises(RawFileError, match="cut off"):
        post.plots_named(path, "Noise Spectral", 1)
    path.write_bytes(blob.replace(b"No. Variables: ", b"No. Variables: 1x"))
    with pytest.raises(RawFileError, match="garbled"):
        post.plots_named(path, "Noise Spectral", 1)
