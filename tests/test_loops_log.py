import pytest

from bench_support import CASES, load_bench

loops = load_bench("loops")


def log(name):
    return (CASES / name).read_text()


def test_clean_log_gives_its_figures():
    assert loops.log_figures(log("loops_log_clean.log")) == {"vsump": "0.7213", "done": "1"}


@pytest.mark.parametrize("name, phrase", [
    ("loops_log_iterations.log", "Too many iterations without convergence"),
    ("loops_log_nonconvergence.log", "non-convergence"),
])
def test_convergence_warnings_fail(name, phrase):
    with pytest.raises(loops.BenchError, match=phrase):
        loops.log_figures(log(name))


def test_garbled_log_fails():
    with pytest.raises(loops.BenchError, match="stopped before the end"):
        loops.log_figures(log("loops_log_garbled.log"))


def test_failures_keeps_only_failure_lines():
    text = "Note: Starting dynamic gmin stepping\nWarning: Too many iterations without convergence\n"
    assert loops.failures(text) == ["Warning: Too many iterations without convergence"]
