# ----------------------------------------------------------------------------
# test_follower_bench.py : arithmetic of the follower bench on stand-in cells
# ----------------------------------------------------------------------------

import cmath
import math
import re
from pathlib import Path

import pytest

import bench_output

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "follower.sp"
STUB = ROOT / "tests" / "cases" / "follower_stub.sp"

OFFSETS    = ["offset_mv", "offset_wide_mv"]
EXCURSIONS = ["excursion_0v5_mv", "excursion_0v9_mv", "excursion_1v3_mv", "excursion_mv"]
LOOP       = ["gain_db", "ugf_mhz", "phase_margin_deg"]
FIGURES    = ["idd_ua"] + OFFSETS + EXCURSIONS

# stub offsets in mV, resistances in ohm, currents in A, frequencies in Hz
BASE = {"vdd": 1.8, "offset": 0, "offset_slope": 0, "bump": 0, "bump_at": 0.9, "bump_width": 0.005,
        "rsource": 0.001, "rsink": 0.001, "rslope": 0, "idd": 0, "cin": 1e-18, "cin_slope": 0,
        "polarity": 1, "a0": 1000, "f1": 10e3, "f2": 20e6, "tank_gm": 0, "fr": 100e6, "q": 1, "f3": 1e15,
        "vfail": 2}

STEP     = 200e-6
PULSE    = 15e-9
LEVELS   = {"0v5": 0.5, "0v9": 0.9, "1v3": 1.3}
LOWEST   = 1.0
HIGHEST  = 10e9

OFFSET_TOL    = 0.05
EXCURSION_REL = 0.05
MARGIN_TOL    = 2.0
UGF_REL       = 0.05


def run_text(tmp_path, cell="stub_follower", cdmp=None, **given) -> str:
    """Everything the deck prints with CELL in place of the follower."""
    text = bench_output.replaced(DECK.read_text(), r"^(xfol\s.*\s)follower$", rf"\g<1>{cell}", "xfol")
    if cdmp is not None:
        text = bench_output.replaced(text, r"^\.param cdmp\s*=\s*\S+", f".param cdmp = {cdmp}", "cdmp")
    text = bench_output.with_stub(text, STUB, {**BASE, **given})
    done = bench_output.run_deck(tmp_path, "follower.sp", text)
    return done.stdout + done.stderr


def run_bench(tmp_path, cell="stub_follower", wanted=FIGURES, cdmp=None, **given) -> dict:
    output = run_text(tmp_path, cell, cdmp, **given)
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|warning)\b", line, re.I)]
    if errors:
        raise RuntimeError(f"bench failed: {errors[0]}")
    return bench_output.figures_of(output, wanted)


def assert_absent(output: str, name: str):
    with pytest.raises(RuntimeError, match="printed 0 times"):
        bench_output.figures_of(output, [name])


# offset over the CPOUT sweeps

@pytest.mark.parametrize("offset, slope, narrow, wide", [
    (-1, -15, -5.5, -7.0),
    (1, -15, 5.5, 7.0),
    (1, 15, 5.5, 7.0),
    (-1, 15, -5.5, -7.0),
], ids=["negative_high", "positive_low", "positive_high", "negative_low"])
def test_the_larger_end_is_read_with_its_sign(tmp_path, offset, slope, narrow, wide):
    figures = run_bench(tmp_path, offset=offset, offset_slope=slope)
    assert figures["offset_mv"] == pytest.approx(narrow, abs=OFFSET_TOL)
    assert figures["offset_wide_mv"] == pytest.approx(wide, abs=OFFSET_TOL)


@pytest.mark.parametrize("bump", [4.02, -4.02])
def test_one_point_just_past_4_mv(tmp_path, bump):
    figures = run_bench(tmp_path, bump=bump, bump_at=0.87)
    assert abs(figures["offset_mv"]) > 4
    assert figures["offset_mv"] == pytest.approx(bump, abs=0.005)
    assert figures["offset_wide_mv"] == pytest.approx(bump, abs=0.005)


# A bump half a step wide is seen at one sweep point only, so it tells which
# end points each sweep holds.
@pytest.mark.parametrize("where, narrow, wide", [
    (0.6, 4.02, 4.02),
    (1.2, 4.02, 4.02),
    (0.59, 0, 4.02),
    (1.21, 0, 4.02),
    (0.5, 0, 4.02),
    (1.3, 0, 4.02),
    (0.49, 0, 0),
    (1.31, 0, 0),
])
def test_sweep_ends(tmp_path, where, narrow, wide):
    figures = run_bench(tmp_path, bump=4.02, bump_at=where)
    assert figures["offset_mv"] == pytest.approx(narrow, abs=OFFSET_TOL)
    assert figures["offset_wide_mv"] == pytest.approx(wide, abs=OFFSET_TOL)


# 10 uA in each direction; DMP - CPOUT = offset + r I with I into DMP
@pytest.mark.parametrize("offset, rsource, rsink, worst", [
    (0.3, 100, 100, 1.3),
    (-0.3, 100, 100, -1.3),
    (0, 150, 100, -1.5),
    (0, 100, 150, 1.5),
], ids=["pushed_worse", "pulled_worse", "sourcing_worse", "sinking_worse"])
def test_the_worse_load_direction(tmp_path, offset, rsource, rsink, worst):
    figures = run_bench(tmp_path, offset=offset, rsource=rsource, rsink=rsink)
    assert figures["offset_mv"] == pytest.approx(worst, abs=OFFSET_TOL)
    assert figures["offset_wide_mv"] == pytest.approx(worst, abs=OFFSET_TOL)


# excursion under the 200 uA step

@pytest.mark.parametrize("rsource, rsink, worst", [
    (400, 300, -1e3 * STEP * 400),
    (300, 400, 1e3 * STEP * 400),
], ids=["pull_larger", "push_larger"])
def test_the_larger_peak_is_read_with_its_sign(tmp_path, rsource, rsink, worst):
    figures = run_bench(tmp_path, rsource=rsource, rsink=rsink)
    for name in EXCURSIONS:
        assert figures[name] == pytest.approx(worst, rel=EXCURSION_REL), name


@pytest.mark.parametrize("rslope", [0.5, -0.5])
def test_the_worst_of_three_levels(tmp_path, rslope):
    figures = run_bench(tmp_path, rsource=300, rsink=250, rslope=rslope)
    for tag, level in LEVELS.items():
        hand = -1e3 * STEP * 300 * (1 + rslope * (level - 0.9))
        assert figures[f"excursion_{tag}_mv"] == pytest.approx(hand, rel=EXCURSION_REL), tag
    assert figures["excursion_mv"] == pytest.approx(-1e3 * STEP * 300 * 1.2, rel=EXCURSION_REL)


def test_a_first_order_response(tmp_path):
    resistance, capacitance = 300, 30e-12
    decay = math.exp(-PULSE / (resistance * capacitance))
    pulled = -1e3 * STEP * resistance * (1 - decay)
    pushed = 1e3 * STEP * resistance * (1 - (2 - decay) * decay)
    assert abs(pulled) > abs(pushed)
    figures = run_bench(tmp_path, cdmp="30p", rsource=resistance, rsink=resistance)
    assert figures["excursion_mv"] == pytest.approx(pulled, rel=EXCURSION_REL)


# loop gain

def stub_gain(frequency, a0, f1, f2, tank_gm, fr, q, f3, polarity=1) -> complex:
    """T of stub_loop, main path and band-pass path."""
    s = 2j * math.pi * frequency
    w1, w2, wr, w3 = (2 * math.pi * f for f in (f1, f2, fr, f3))
    main = a0 / ((1 + s / w1) * (1 + s / w2))
    tank = tank_gm * 1e3 * (s / (q * wr)) / (1 + s / (q * wr) + (s / wr) ** 2) / (1 + s / w3)
    return polarity * (main + tank)


def hand_margin(**stub) -> tuple[float, float]:
    """Least 180 + phase over the crossings of unity, and its frequency in MHz."""
    def above(frequency):
        return abs(stub_gain(frequency, **stub)) >= 1

    crossings = []
    points = 20000
    frequencies = [LOWEST * (HIGHEST / LOWEST) ** (index / points) for index in range(points + 1)]
    for low, high in zip(frequencies, frequencies[1:]):
        if above(low) != above(high):
            start = above(low)
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if above(middle) == start else (low, middle)
            phase = math.degrees(cmath.phase(stub_gain(low, **stub)))
            crossings.append((180 + phase, low / 1e6))
    assert crossings
    return min(crossings)


def loop_stub(**given) -> dict:
    stub = {name: BASE[name] for name in ("a0", "f1", "f2", "tank_gm", "fr", "q", "f3")}
    stub.update(given)
    return stub


@pytest.mark.parametrize("f2", [20e6, 5e6])
def test_a_two_pole_loop(tmp_path, f2):
    stub = loop_stub(f2=f2)
    margin, ugf = hand_margin(**stub)
    figures = run_bench(tmp_path, "stub_loop", FIGURES + LOOP, **stub)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=MARGIN_TOL)
    assert figures["ugf_mhz"] == pytest.approx(ugf, rel=UGF_REL)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(stub["a0"]), abs=0.01)


# A band-pass path lifts |T| above unity again, for three crossings.  The late
# pole decides which of them has the least margin.
@pytest.mark.parametrize("f3, ugf_band", [(1e15, (5, 12)), (150e6, (150, 300))], ids=["first", "last"])
def test_the_least_margin_of_several_crossings(tmp_path, f3, ugf_band):
    stub = loop_stub(f2=1e9, tank_gm=3e-3, fr=100e6, q=1, f3=f3)
    margin, ugf = hand_margin(**stub)
    assert ugf_band[0] < ugf < ugf_band[1]
    figures = run_bench(tmp_path, "stub_loop", FIGURES + LOOP, **stub)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=MARGIN_TOL)
    assert figures["ugf_mhz"] == pytest.approx(ugf, rel=UGF_REL)


@pytest.mark.parametrize("given", [
    {"a0": 0.5},
    {"f1": 1e9, "f2": 1e12},
    {"polarity": -1},
], ids=["below_unity", "never_crosses", "positive_feedback"])
def test_no_margin_without_a_crossing(tmp_path, given):
    output = run_text(tmp_path, "stub_loop", **given)
    assert "gain_db" in bench_output.figures_of(output, ["gain_db"])
    assert_absent(output, "phase_margin_deg")
    assert_absent(output, "ugf_mhz")


# supply current

def test_a_known_supply_current(tmp_path):
    assert run_bench(tmp_path, idd="37u")["idd_ua"] == pytest.approx(37, rel=1e-6)


# runs that fail

def test_a_sweep_that_stops_gives_no_offset(tmp_path):
    output = run_text(tmp_path, "stub_stuck", vfail=0.95)
    for name in OFFSETS + ["excursion_1v3_mv", "excursion_mv", "cin_1v2_ff", "cin_ff"]:
        assert_absent(output, name)
    assert bench_output.figures_of(output, ["idd_ua", "excursion_0v5_mv", "excursion_0v9_mv", "phase_margin_deg"])
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, "stub_stuck", vfail=0.95)


def test_a_sweep_that_stops_past_the_narrow_span_gives_no_offset(tmp_path):
    output = run_text(tmp_path, "stub_stuck", vfail=1.25)
    assert_absent(output, "offset_mv")
    assert_absent(output, "offset_wide_mv")


# Without its levels vcp holds 0.9 V, and a sweep read there gives no offset.
def test_a_sweep_off_its_levels_gives_no_offset(tmp_path):
    text = bench_output.replaced(DECK.read_text(), r"^(xfol\s.*\s)follower$", r"\g<1>stub_follower", "xfol")
    text = bench_output.replaced(text, r"^alter @vcp\[pwl\].*$", "* no levels for vcp", "levels")
    text = bench_output.with_stub(text, STUB, {**BASE, "offset": 1, "offset_slope": -15})
    done = bench_output.run_deck(tmp_path, "follower.sp", text)
    output = done.stdout + done.stderr
    for name in OFFSETS:
        assert_absent(output, name)
    assert bench_output.figures_of(output, ["idd_ua", "excursion_mv"])


def test_an_operating_point_that_fails_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_text(tmp_path, "stub_stuck", vfail=0.85)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, "nokit_follower")


# input capacitance

@pytest.mark.parametrize("farads", [150e-15, 2e-12])
def test_a_known_input_capacitance_reads_back(tmp_path, farads):
    figures = run_bench(tmp_path, wanted=["cin_ff", "cin_0v6_ff", "cin_0v9_ff", "cin_1v2_ff"], cin=farads)
    for name, value in figures.items():
        assert value == pytest.approx(1e15 * farads, rel=0.01), name


# the stub's capacitance moves with CPOUT, so the largest sits at one end
@pytest.mark.parametrize("slope, tag", [(1.0, "1v2"), (-1.0, "0v6")], ids=["largest_high", "largest_low"])
def test_the_input_capacitance_is_the_largest_of_the_three_levels(tmp_path, slope, tag):
    names = ["cin_ff", "cin_0v6_ff", "cin_0v9_ff", "cin_1v2_ff"]
    figures = run_bench(tmp_path, wanted=names, cin=1e-12, cin_slope=slope)
    level = {"0v6": 0.6, "1v2": 1.2}[tag]
    assert figures["cin_ff"] == pytest.approx(1e3 * (1 + slope * (level - 0.9)), rel=0.01)
    assert figures["cin_ff"] == figures[f"cin_{tag}_ff"]
    assert figures["cin_0v9_ff"] == pytest.approx(1e3, rel=0.01)
