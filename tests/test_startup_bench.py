# ----------------------------------------------------------------------------
# test_startup_bench.py : crossing times of the start-up bench on a stand-in
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import bench_output

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"
STUB = ROOT / "tests" / "cases" / "startup_stub.sp"
FIGURES = ["t_up_with_us", "t_up_late_us", "t_up_us", "t_dn_us"]

# 1 mA moves the filter through a level within a few nanoseconds
TOLERANCE = 0.03


def deck(cell="stub_cp", **copies) -> str:
    text = bench_output.copies_as(DECK.read_text(), {copy: copies.get(copy, {}) for copy in ("xa", "xb", "xc")}, cell)
    return bench_output.with_stub(text, STUB, {"vdd": 1.8, "vddl": 0.9})


def run_text(tmp_path, text: str) -> dict:
    return bench_output.run_figures(tmp_path, "startup.sp", text, FIGURES)


def run_bench(tmp_path, **copies) -> dict:
    return run_text(tmp_path, deck(**copies))


def delays(a, b, c):
    return {"xa": {"tdelay": a}, "xb": {"tdelay": b}, "xc": {"tdelay": c}}


def test_known_delays_read_back(tmp_path):
    figures = run_bench(tmp_path, **delays(1.0, 2.0, 1.5))
    assert figures["t_up_with_us"] == pytest.approx(1.0, abs=TOLERANCE)
    assert figures["t_up_late_us"] == pytest.approx(2.0, abs=TOLERANCE)
    assert figures["t_dn_us"] == pytest.approx(1.5, abs=TOLERANCE)


@pytest.mark.parametrize("a, b", [(2.5, 1.0), (1.0, 2.5)], ids=["with_later", "late_later"])
def test_the_later_of_the_two_up_copies(tmp_path, a, b):
    assert run_bench(tmp_path, **delays(a, b, 1.0))["t_up_us"] == pytest.approx(2.5, abs=TOLERANCE)


@pytest.mark.parametrize("delay", [4.9, 5.1], ids=["inside", "past"])
def test_crossings_near_the_limit_read_as_they_are(tmp_path, delay):
    figures = run_bench(tmp_path, **delays(delay, 1.0, delay))
    assert figures["t_up_us"] == pytest.approx(delay, abs=TOLERANCE)
    assert figures["t_dn_us"] == pytest.approx(delay, abs=TOLERANCE)


def test_a_crossing_before_iref_is_full_counts_as_zero(tmp_path):
    early = {"tdelay": 0.1, "frac": 0.5}
    figures = run_bench(tmp_path, xa=early, xb={"tdelay": 1.0}, xc=early)
    assert figures["t_up_with_us"] == 0 and figures["t_dn_us"] == 0


@pytest.mark.parametrize("copy", ["xa", "xb", "xc"])
def test_a_copy_that_never_starts_gives_no_figure(tmp_path, copy):
    given = delays(1.0, 1.0, 1.0)
    given[copy] = {"tdelay": 100}
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, **given)


# a run cut short, and a parameter of the read-out removed
@pytest.mark.parametrize("line, new", [
    (r"^tran 10n \$&stop 0 20n$", "tran 10n $&t_full 0 20n"),
    (r"^\.csparam vup   = \{vup\}$", ""),
    (r"^\.csparam tramp = \{tramp\}$", ""),
], ids=["cut_short", "no_vup", "no_tramp"])
def test_a_garbled_deck_gives_no_figure(tmp_path, line, new):
    text = bench_output.replaced(deck(**delays(1.0, 1.0, 1.0)), line, new, "garbled line")
    with pytest.raises(RuntimeError, match="bench failed"):
        run_text(tmp_path, text)


def test_missing_block_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, cell="nokit_block")
