# ----------------------------------------------------------------------------
# test_recovery_bench.py : settling read-out of the recovery bench on a stand-in
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

import bench_output

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "recovery.sp"
STUB = ROOT / "tests" / "cases" / "recovery_stub.sp"
FIGURES = ["t_top_normal_us", "t_top_fast_us", "t_low_normal_us", "t_low_fast_us", "t_top_us", "t_low_us"]

# 20% decaying into the 5% band takes about ln(4) time constants, less the
# rest of the decay that is left at the end of the hold, 1.75 us after the
# crossing
BIG = 0.2
DECADES = math.log(BIG / 0.05)
TOLERANCE = 0.005


def settling(tau):
    final = 1 + BIG * math.exp(-1.75 / tau)
    return tau * math.log(BIG / (1.05 * final - 1))


def deck(cell="stub_cp", **copies) -> str:
    text = bench_output.copies_as(DECK.read_text(), {copy: copies.get(copy, {}) for copy in ("xn", "xf")}, cell)
    return bench_output.with_stub(text, STUB, {"vdd": 1.8, "vddl": 0.9})


def run_text(tmp_path, text: str) -> dict:
    return bench_output.run_figures(tmp_path, "recovery.sp", text, FIGURES)


def run_bench(tmp_path, **copies) -> dict:
    return run_text(tmp_path, deck(**copies))


def taus(top_n, low_n, top_f, low_f):
    return {"xn": {"tau_top": f"{top_n}u", "tau_low": f"{low_n}u"},
            "xf": {"iup": "200u", "tau_top": f"{top_f}u", "tau_low": f"{low_f}u"}}


def test_known_settling_reads_back(tmp_path):
    figures = run_bench(tmp_path, **taus(0.1, 0.05, 0.15, 0.08))
    assert figures["t_top_normal_us"] == pytest.approx(settling(0.1), abs=TOLERANCE)
    assert figures["t_low_normal_us"] == pytest.approx(settling(0.05), abs=TOLERANCE)
    assert figures["t_top_fast_us"] == pytest.approx(settling(0.15), abs=TOLERANCE)
    assert figures["t_low_fast_us"] == pytest.approx(settling(0.08), abs=TOLERANCE)


@pytest.mark.parametrize("normal, fast", [(0.2, 0.1), (0.1, 0.2)], ids=["normal_worse", "fast_worse"])
def test_the_worse_of_both_modes(tmp_path, normal, fast):
    figures = run_bench(tmp_path, **taus(normal, fast, fast, normal))
    assert figures["t_top_us"] == pytest.approx(settling(0.2), abs=TOLERANCE)
    assert figures["t_low_us"] == pytest.approx(settling(0.2), abs=TOLERANCE)


@pytest.mark.parametrize("tau", [0.34, 0.38], ids=["inside", "past"])
def test_settling_near_the_limit_reads_as_it_is(tmp_path, tau):
    figures = run_bench(tmp_path, **taus(tau, tau, 0.05, 0.05))
    assert figures["t_top_us"] == pytest.approx(settling(tau), abs=TOLERANCE)
    assert figures["t_low_us"] == pytest.approx(settling(tau), abs=TOLERANCE)
    assert (figures["t_top_us"] > 0.5) == (tau > 0.36)


def test_a_current_within_the_band_reads_zero(tmp_path):
    figures = run_bench(tmp_path, xn={"big": 0.04}, xf={"iup": "200u", "big": 0.04})
    assert figures["t_top_us"] == 0 and figures["t_low_us"] == 0


@pytest.mark.parametrize("copy", ["xn", "xf"])
def test_a_return_that_never_settles_gives_no_figure(tmp_path, copy):
    given = taus(0.1, 0.1, 0.1, 0.1)
    given[copy]["tau_low"] = "2u"
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, **given)


def test_a_copy_without_current_gives_no_figure(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, xn={"iup": 0}, xf={"iup": "200u"})


# a run cut short, and a parameter of the read-out removed
@pytest.mark.parametrize("line, new", [
    (r"^tran 10n \$&t9 0 20n$", "tran 10n $&t5 0 20n"),
    (r"^\.csparam band    = \{band\}$", ""),
    (r"^\.csparam top_at  = .*$", ""),
], ids=["cut_short", "no_band", "no_top_at"])
def test_a_garbled_deck_gives_no_figure(tmp_path, line, new):
    text = bench_output.replaced(deck(), line, new, "garbled line")
    with pytest.raises(RuntimeError, match="bench failed"):
        run_text(tmp_path, text)


def test_missing_block_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, cell="nokit_block")
