# ----------------------------------------------------------------------------
# test_mirror_bench.py : arithmetic of the mirror bench on stand-in arrays
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import bench_output

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mirror.sp"
STUB = ROOT / "tests" / "cases" / "mirror_stub.sp"


def run_bench(tmp_path, errors: dict, n_cell="stub_n", p_cell="stub_p") -> dict:
    text = bench_output.replaced(DECK.read_text(), r"(^xn .*?)mirror_n_\S+", rf"\g<1>{n_cell}", "xn")
    text = bench_output.replaced(text, r"(^xp .*?)mirror_p_\S+", rf"\g<1>{p_cell}", "xp")
    text = bench_output.with_stub(text, STUB, {"vdd": 1.8, **errors})
    done = bench_output.run_deck(tmp_path, "mirror.sp", text)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "ratio_err_pct" not in figures:
        raise RuntimeError(f"bench failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    return figures


def errors(**given):
    base = {"efeed": 0.0, "edn": 0.0, "ednsu": 0.0, "eup": 0.0, "eupsu": 0.0, "ebp": 0.0}
    base.update(given)
    return base


# sense and scale

def test_a_known_error_reads_back(tmp_path):
    figures = run_bench(tmp_path, errors(edn=1.0))
    assert figures["ratio_err_n_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_err_dn_0v9_pct"] == pytest.approx(1.0, abs=1e-6)


def test_just_past_the_limit(tmp_path):
    figures = run_bench(tmp_path, errors(eupsu=-1.01))
    assert figures["ratio_err_pct"] == pytest.approx(-1.01, abs=1e-6)


# worst of unequal values, both orders

@pytest.mark.parametrize("given, worst", [
    ({"efeed": 2.0, "edn": -3.0}, -3.0),
    ({"efeed": -3.0, "edn": 2.0}, -3.0),
    ({"edn": 0.5, "ednsu": -0.7}, -0.7),
    ({"edn": -0.7, "ednsu": 0.5}, -0.7),
])
def test_worst_of_the_n_outputs(tmp_path, given, worst):
    assert run_bench(tmp_path, errors(**given))["ratio_err_n_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("given, worst", [
    ({"eup": 0.4, "eupsu": -0.6}, -0.6),
    ({"eup": -0.6, "eupsu": 0.4}, -0.6),
])
def test_worst_of_the_p_outputs(tmp_path, given, worst):
    assert run_bench(tmp_path, errors(**given))["ratio_err_p_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("given, worst", [
    ({"edn": 3.0, "eup": -4.0}, -4.0),
    ({"edn": -4.0, "eup": 3.0}, -4.0),
])
def test_worst_of_both_arrays(tmp_path, given, worst):
    assert run_bench(tmp_path, errors(**given))["ratio_err_pct"] == pytest.approx(worst, abs=1e-6)


# the bias output reads back and stays out of the worst

def test_bias_output_reads_back_outside_the_worst(tmp_path):
    figures = run_bench(tmp_path, errors(ebp=5.0, edn=0.5))
    assert figures["ratio_err_bp_pct"] == pytest.approx(5.0, abs=1e-6)
    assert figures["ratio_err_pct"] == pytest.approx(0.5, abs=1e-6)


# missing input

def test_missing_array_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, errors(), n_cell="nokit_array")
