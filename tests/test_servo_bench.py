# ----------------------------------------------------------------------------
# test_servo_bench.py : settling arithmetic of the servo bench on a stand-in
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

import bench_output

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "servo.sp"
STUB = ROOT / "tests" / "cases" / "servo_stub.sp"
FIGURES = ["settle_up_ns", "settle_down_ns", "settle_ns"]

# 1% decaying into a 0.1% band takes ln(10) time constants
DECADE = math.log(10)


def run_bench(tmp_path, cell="stub_cp", **given) -> dict:
    text = bench_output.replaced(DECK.read_text(), r"(^xcp .*?)fastlock_cp$", rf"\g<1>{cell}", "xcp")
    text = bench_output.with_stub(text, STUB, {"vdd": 1.8, "vddl": 0.9, "tau_up": "40n", "tau_down": "20n", **given})
    done = bench_output.run_deck(tmp_path, "servo.sp", text)
    return bench_output.figures_of(done.stdout, FIGURES)


def test_a_known_settling_reads_back(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["settle_up_ns"] == pytest.approx(40 * DECADE, abs=1.5)
    assert figures["settle_down_ns"] == pytest.approx(20 * DECADE, abs=1.5)


@pytest.mark.parametrize("tau_up, tau_down, worst", [
    ("40n", "20n", 40 * DECADE),
    ("20n", "40n", 40 * DECADE),
])
def test_worst_of_both_steps(tmp_path, tau_up, tau_down, worst):
    assert run_bench(tmp_path, tau_up=tau_up, tau_down=tau_down)["settle_ns"] == pytest.approx(worst, abs=1.5)


def test_a_step_that_never_settles_gives_no_figure(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, tau_up="1u")


def test_missing_block_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, cell="nokit_block")


# settled within the hold's first half, or no figure
@pytest.mark.parametrize("tau_up, valid", [("200n", True), ("240n", False)])
def test_settling_near_half_the_hold(tmp_path, tau_up, valid):
    if valid:
        assert run_bench(tmp_path, tau_up=tau_up)["settle_up_ns"] < 500
    else:
        with pytest.raises(RuntimeError, match="bench failed"):
            run_bench(tmp_path, tau_up=tau_up)
