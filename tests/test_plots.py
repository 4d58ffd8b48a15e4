import importlib.util

import pytest

from bench_support import CASES, ROOT

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# transient of the gain change

def test_transient_columns():
    data = plots.read_transient(CASES / "plots_wave.txt")
    assert len(data["time"]) == 12
    assert data["time"][11] == pytest.approx(1.1e-3)
    assert data["dout"][5] == 0 and data["dout"][6] == pytest.approx(0.32)
    assert data["done"][6] == pytest.approx(1.8)
    assert data["code"][:7] == [32, 32, 32, 48, 48, 48, 40]


def test_transient_garbled():
    with pytest.raises(plots.PlotError, match="plots_wave_garbled.txt:6: garbled row"):
        plots.read_transient(CASES / "plots_wave_garbled.txt")


def test_transient_time_must_rise(tmp_path):
    rows = (CASES / "plots_wave.txt").read_text().splitlines()
    rows[3], rows[4] = rows[4], rows[3]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(plots.PlotError, match="does not rise"):
        plots.read_transient(path)


def test_transient_code_range(tmp_path):
    text = (CASES / "plots_wave.txt").read_text().replace("4.8000000000e+01", "6.4000000000e+01")
    path = tmp_path / "code.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="6-bit"):
        plots.read_transient(path)


def test_transient_wrong_columns():
    with pytest.raises(plots.PlotError, match="columns frequency inoise_spectrum"):
        plots.read_transient(CASES / "plots_spectrum.txt")


# noise spectrum

def test_noise_at_20k():
    # the case is 100 nV/rtHz at 1 kHz falling as 1/sqrt(f)
    data = plots.read_spectrum(CASES / "plots_spectrum.txt")
    value = plots.at_frequency(data["frequency"], data["inoise_spectrum"], 20e3)
    assert value == pytest.approx(100e-9 / 20 ** 0.5, rel=1e-6)


def test_noise_outside_spectrum():
    data = plots.read_spectrum(CASES / "plots_spectrum.txt")
    with pytest.raises(plots.PlotError, match="outside the spectrum"):
        plots.at_frequency(data["frequency"], data["inoise_spectrum"], 2e6)


# gain over corners

def test_gains_in_file_order():
    gains = plots.read_gains(CASES / "plots_values.csv")
    assert gains == [("tt", 60.08, "schematic"), ("ss_cold", 60.02, "schematic"), ("ff_hot", 59.95, "schematic")]


def test_gains_other_row():
    assert plots.read_gains(CASES / "plots_values.csv", "gain_ff_low_vdd") == [("ff_hot vdd=1.62", 60.03, "schematic")]


def test_gains_garbled():
    with pytest.raises(plots.PlotError, match="'sixty' is not a number"):
        plots.read_gains(CASES / "plots_values_garbled.csv")


def test_gains_absent():
    with pytest.raises(plots.PlotError, match="no row noise"):
        plots.read_gains(CASES / "plots_values.csv", "noise")


# command line

@pytest.mark.parametrize("plot, case", [
    ("transient", "plots_wave.txt"),
    ("noise", "plots_spectrum.txt"),
    ("corners", "plots_values.csv"),
])
def test_writes_png(plot, case, tmp_path, capsys):
    out = tmp_path / f"{plot}.png"
    assert plots.main([plot, str(CASES / case), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert str(CASES / case) in capsys.readouterr().out


@pytest.mark.parametrize("plot, source", [
    ("transient", "no_such_wave.txt"),
    ("noise", ""),
    ("corners", "plots_values_garbled.csv"),
])
def test_bad_input_fails(plot, source, tmp_path):
    out = tmp_path / f"{plot}.png"
    path = str(CASES / source) if source else ""
    assert plots.main([plot, path, str(out)]) == 1
    assert not out.exists()
