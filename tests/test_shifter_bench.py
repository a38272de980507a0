# ----------------------------------------------------------------------------
# test_shifter_bench.py : arithmetic of the shifter bench on stand-in cells
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

import bench_output

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "shifter.sp"
STUB = ROOT / "tests" / "cases" / "shifter_stub.sp"

FIGURES = ["delay_ns", "pass", "skew_ns", "min_pulse_ns", "reset_pulse_ok", "static_na", "works",
           "cin_ff", "reset_slow_ok"]
LOADS   = ["xl16", "xl48"]

# stub delays in ns, levels in parts of VDD, currents in A
BASE = {"vdd": 1.8, "vddl": 0.9,
        "rise_out": 1, "fall_out": 1, "fall_outb": 1, "rise_outb": 1,
        "swing_out": 1, "swing_outb": 1, "bottom": 0,
        "i_low": 0, "i_high": 0, "i_vddl": 0,
        "min_pulse": 0.5, "hold": 1, "c_in": "1f"}

# the edge measures that may find no crossing, as in the bench's may_fail
ALLOWED = r"Error: measure\s+delay_(rise|fall)_outb?\s"

NEVER        = 1000
DELAY_TOL    = 0.010
RESOLUTION   = 0.020
STUB_MINIMUM = 0.8137

# The slowed pulse is 1.5 ns wide at VDDL/2 with single-pole edges of
# 0.5 ns, 10% to 90%.  Its two edges take 2 tau ln 2 together from the part
# of IN above VDDL/2 that stub_pulse integrates, which must reach
# min_pulse - 25 ps.
SLOW_EDGE    = 0.5
SLOW_TAU     = SLOW_EDGE / math.log(9)
SLOW_MINIMUM = 1.5 - 2 * SLOW_TAU * math.log(2) + 0.025


def figures_of(output: str, wanted=FIGURES) -> dict:
    return bench_output.figures_of(output, wanted)


def edges_of(output: str) -> dict:
    """Delays of the four edge measures in ns, where they found a crossing."""
    found = {}
    for name, value in re.findall(r"(?m)^(delay_\w+)\s+=\s+(\S+) targ=", output):
        found[name] = 1e9 * float(value)
    return found


def run_bench(tmp_path, cell="stub_shifter", reset_width=None, deck=None, wanted=FIGURES, **given) -> dict:
    text = bench_output.replaced(deck or DECK.read_text(), r"^(xdut\s.*\s)level_shifter$", rf"\g<1>{cell}", "xdut")
    for load in LOADS:
        text = bench_output.replaced(text, rf"^({load}\s.*\s)switch_plvt_\S+$", r"\g<1>stub_load", load)
    if reset_width is not None:
        text = bench_output.replaced(text, r"^let reset_width\s*=\s*\S+$", f"let reset_width = {reset_width}n",
                                     "reset_width")
    text = bench_output.with_stub(text, STUB, {**BASE, **given})
    done = bench_output.run_deck(tmp_path, "shifter.sp", text)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(error|warning)\b", line, re.I) and not re.match(ALLOWED, line)]
    if errors:
        raise RuntimeError(f"bench failed: {errors[0]}")
    figures = figures_of(done.stdout, wanted)
    figures.update(edges_of(done.stdout))
    return figures


# delay: the worse edge, each edge from its own input edge

@pytest.mark.parametrize("given, worst", [
    ({"rise_out": 1.2, "fall_out": 0.7, "fall_outb": 1.0, "rise_outb": 0.6}, 1.2),
    ({"rise_out": 0.7, "fall_out": 1.2, "fall_outb": 0.6, "rise_outb": 1.0}, 1.2),
    ({"rise_out": 0.7, "fall_out": 0.6, "fall_outb": 1.5, "rise_outb": 1.0}, 1.5),
    ({"rise_out": 0.7, "fall_out": 0.6, "fall_outb": 1.0, "rise_outb": 1.5}, 1.5),
], ids=["rise_slower", "fall_slower", "outb_fall_slower", "outb_rise_slower"])
def test_the_worse_edge_is_reported(tmp_path, given, worst):
    figures = run_bench(tmp_path, **given)
    assert figures["delay_ns"] == pytest.approx(worst, abs=DELAY_TOL)
    assert figures["delay_rise_out"] == pytest.approx(given["rise_out"], abs=DELAY_TOL)
    assert figures["delay_fall_out"] == pytest.approx(given["fall_out"], abs=DELAY_TOL)
    assert figures["delay_rise_outb"] == pytest.approx(given["fall_outb"], abs=DELAY_TOL)
    assert figures["delay_fall_outb"] == pytest.approx(given["rise_outb"], abs=DELAY_TOL)
    assert figures["pass"] == 1


@pytest.mark.parametrize("delay, passed", [(2.99, 1), (3.01, 0)])
def test_pass_at_three_ns(tmp_path, delay, passed):
    figures = run_bench(tmp_path, fall_out=delay)
    assert figures["delay_ns"] == pytest.approx(delay, abs=DELAY_TOL)
    assert figures["pass"] == passed


# skew: OUTB crossing less OUT crossing, the input edge where it is larger

@pytest.mark.parametrize("given, skew", [
    ({"rise_out": 1.0, "fall_outb": 1.3, "fall_out": 1.0, "rise_outb": 1.1}, 0.3),
    ({"rise_out": 1.0, "fall_outb": 0.8, "fall_out": 1.0, "rise_outb": 1.1}, -0.2),
    ({"rise_out": 1.0, "fall_outb": 1.1, "fall_out": 1.0, "rise_outb": 0.7}, -0.3),
])
def test_skew_sign_and_edge(tmp_path, given, skew):
    assert run_bench(tmp_path, **given)["skew_ns"] == pytest.approx(skew, abs=DELAY_TOL)


# an output that never crosses VDD/2

@pytest.mark.parametrize("swing", ["swing_out", "swing_outb"])
def test_an_output_that_never_crosses_fails(tmp_path, swing):
    figures = run_bench(tmp_path, **{swing: 0.45})
    assert figures["pass"] == 0
    assert figures["delay_ns"] >= NEVER
    assert figures["skew_ns"] >= NEVER
    assert figures["works"] == 0
    assert figures["reset_pulse_ok"] == 0
    assert figures["reset_slow_ok"] == 0
    assert figures["min_pulse_ns"] >= NEVER


# rail to rail: above 90% and below 10% of VDD

@pytest.mark.parametrize("given, rails", [
    ({"swing_out": 0.95, "swing_outb": 0.95, "bottom": 0.05}, 1),
    ({"swing_out": 0.85}, 0),
    ({"swing_outb": 0.85}, 0),
    ({"bottom": 0.15}, 0),
], ids=["inside", "out_low_top", "outb_low_top", "high_bottom"])
def test_rail_levels(tmp_path, given, rails):
    figures = run_bench(tmp_path, **given)
    assert figures["pass"] == 1
    assert figures["works"] == rails
    assert figures["reset_pulse_ok"] == rails
    assert figures["reset_slow_ok"] == rails


# works: both outputs at their rails at the end of every half period

@pytest.mark.parametrize("delay, works", [(9.5, 1), (10.5, 0)])
def test_works_needs_the_rails_before_the_next_edge(tmp_path, delay, works):
    assert run_bench(tmp_path, rise_out=delay)["works"] == works


# shortest pulse

@pytest.fixture(scope="module")
def found_pulse(tmp_path_factory) -> float:
    figures = run_bench(tmp_path_factory.mktemp("search"), cell="stub_pulse", min_pulse=STUB_MINIMUM)
    return figures["min_pulse_ns"]


def test_the_search_finds_the_stub_minimum(found_pulse):
    assert STUB_MINIMUM <= found_pulse <= STUB_MINIMUM + RESOLUTION


@pytest.mark.parametrize("offset, passed", [(RESOLUTION, 1), (-RESOLUTION, 0)])
def test_a_pulse_either_side_of_the_minimum(tmp_path, found_pulse, offset, passed):
    # a reset width this short leaves no room for the slowed pulse
    figures = run_bench(tmp_path, cell="stub_pulse", min_pulse=STUB_MINIMUM,
                        reset_width=round(found_pulse + offset, 6),
                        wanted=[name for name in FIGURES if name != "reset_slow_ok"])
    assert figures["reset_pulse_ok"] == passed


@pytest.mark.parametrize("minimum, passed", [(1.3, 1), (1.7, 0)])
def test_reset_pulse_against_the_stub_minimum(tmp_path, minimum, passed):
    figures = run_bench(tmp_path, cell="stub_pulse", min_pulse=minimum)
    assert figures["reset_pulse_ok"] == passed
    assert minimum <= figures["min_pulse_ns"] <= minimum + RESOLUTION


# reset pulse with slowed edges

@pytest.mark.parametrize("offset, passed", [(-RESOLUTION, 1), (RESOLUTION, 0)], ids=["inside", "past"])
def test_slow_reset_pulse_against_the_stub_minimum(tmp_path, offset, passed):
    figures = run_bench(tmp_path, cell="stub_pulse", min_pulse=round(SLOW_MINIMUM + offset, 6))
    assert figures["reset_pulse_ok"] == 1
    assert figures["reset_slow_ok"] == passed


def test_no_pulse_up_to_3_ns_passes(tmp_path):
    assert run_bench(tmp_path, cell="stub_pulse", min_pulse=3.2)["min_pulse_ns"] >= NEVER


def test_a_stub_inside_the_lower_bracket_reads_250_ps(tmp_path):
    assert run_bench(tmp_path, cell="stub_pulse", min_pulse=0.1)["min_pulse_ns"] == pytest.approx(0.25)


# static current, both supplies, worst input state

def test_a_known_static_current_reads_back(tmp_path):
    figures = run_bench(tmp_path, i_low="40n", i_high="40n", i_vddl="2n")
    assert figures["static_na"] == pytest.approx(42, rel=1e-6)


@pytest.mark.parametrize("low, high", [("30n", "70n"), ("70n", "30n")])
def test_static_current_of_the_worse_state(tmp_path, low, high):
    figures = run_bench(tmp_path, i_low=low, i_high=high, i_vddl="2n")
    assert figures["static_na"] == pytest.approx(72, rel=1e-6)


# input capacitance: the rising edge's charge over VDDL

@pytest.mark.parametrize("farads, femtofarads", [("20f", 20), ("45f", 45)])
def test_a_known_input_capacitance_reads_back(tmp_path, farads, femtofarads):
    assert run_bench(tmp_path, c_in=farads)["cin_ff"] == pytest.approx(femtofarads, rel=0.01)


def test_input_capacitance_at_another_vddl(tmp_path):
    assert run_bench(tmp_path, vddl=0.8, c_in="45f")["cin_ff"] == pytest.approx(45, rel=0.01)


# missing input

def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, cell="nokit_shifter")


@pytest.mark.parametrize("edge", ["0", "1n"], ids=["none", "too_slow"])
def test_a_slow_edge_that_cannot_be_run_gives_no_figure(tmp_path, edge):
    deck = bench_output.replaced(DECK.read_text(), r"^\.param slow_edge = \S+$", f".param slow_edge = {edge}",
                                 "slow_edge")
    with pytest.raises(RuntimeError, match="reset_slow_ok printed 0 times"):
        run_bench(tmp_path, deck=deck)


def test_a_missing_slow_edge_fails(tmp_path):
    deck = bench_output.replaced(DECK.read_text(), r"^\.param slow_edge = \S+$", "", "slow_edge")
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, deck=deck)
