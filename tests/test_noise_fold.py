import numpy as np
import pytest

from bench_support import CASES, load_bench

fold = load_bench("noise_fold")
source = load_bench("noise_fold_source")


# held output read from a deck's wrdata file

def test_known_case():
    # 64 held values of 0.32 V +- 1 mV in a pattern of period 8, gain 1000: c0 is
    # (1 uV)^2 at the input and c2 is 2/64 of it
    figures = fold.fold(CASES / "noise_fold_known.txt", 0.32e-3, 10e-9)
    assert figures["samples"] == 64
    assert figures["gain_db"] == pytest.approx(60, abs=1e-9)
    assert figures["lag2_corr"] == pytest.approx(2 / 64)
    expected = np.sqrt(2 * 50e-6 * 1e-12 * (1 + 2 * 2 / 64))
    assert figures["held_nv"] == pytest.approx(expected * 1e9)
    assert figures["ratio"] == pytest.approx(expected / 10e-9)


def test_main_prints_figures(capsys):
    assert fold.main(["--vsig", "0.32e-3", "--density", "10e-9", "--data", str(CASES / "noise_fold_known.txt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("held_nv = 10.30")
    assert [line.split(" = ")[0] for line in lines] == ["held_nv", "ratio", "ratio_se", "lag2_corr", "samples", "gain_db"]


@pytest.mark.parametrize("case, message", [
    ("noise_fold_short.txt", "40 held values, at least 60 needed"),
    ("noise_fold_garbled.txt", "number of columns changed"),
    ("noise_fold_missing.txt", "no such file"),
])
def test_refuses(case, message):
    with pytest.raises(fold.FoldError, match=message):
        fold.fold(CASES / case, 0.32e-3, 10e-9)


def test_main_fails_loudly(capsys):
    assert fold.main(["--vsig", "0.32e-3", "--density", "10e-9", "--data", str(CASES / "noise_fold_short.txt")]) == 1
    assert "at least 60 needed" in capsys.readouterr().err


def test_wrong_header(tmp_path):
    data = tmp_path / "swapped.txt"
    data.write_text((CASES / "noise_fold_known.txt").read_text().replace("dout bank", "bank dout", 1))
    with pytest.raises(fold.FoldError, match="expected time dout bank source"):
        fold.read_data(data)


def test_silent_source(tmp_path):
    rows = (CASES / "noise_fold_known.txt").read_text().splitlines()
    silent = [rows[0]] + [" ".join(row.split()[:3] + ["0"]) for row in rows[1:]]
    data = tmp_path / "silent.txt"
    data.write_text("\n".join(silent) + "\n")
    with pytest.raises(fold.FoldError, match="never leaves zero"):
        fold.fold(data, 0.32e-3, 10e-9)


def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert fold.crossings(time, np.array([0.0, 1.8, 1.8, 0.0])) == pytest.approx([0.5, 2.5])


# seeded source

def test_source_density():
    times, values = source.samples(1e-3, 21e-3)
    assert times[0] == 0 and values[0] == 0 and times[1] == pytest.approx(1e-3) and values[1] == 0
    assert np.diff(times[1:]) == pytest.approx(np.full(len(times) - 2, 0.5e-6))
    # 40,000 points: the variance is within 2 % of density^2 / (2 step)
    assert np.var(values[2:]) == pytest.approx(100e-9 ** 2 / 1e-6, rel=0.02)
    again = source.samples(1e-3, 21e-3)
    assert np.array_equal(again[1], values)


@pytest.mark.parametrize("start, stop", [(2e-3, 1e-3), (0, 1e-3), (1e-3, 1e-3 + 0.2e-6)])
def test_source_refuses(start, stop):
    with pytest.raises(ValueError):
        source.samples(start, stop)


def test_source_lines():
    lines = source.source_lines(np.array([0.0, 1e-3]), np.array([0.0, 2e-5]))
    assert lines[1] == "vnoise noise inn pwl("
    assert lines[2] == "+ 0.0000000e+00 0.000000e+00 1.0000000e-03 2.000000e-05"
    assert lines[-1] == "+ )"
