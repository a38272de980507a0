# ----------------------------------------------------------------------------
# test_pump_bench.py : arithmetic of the pump bench on a stand-in
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import bench_output

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pump.sp"
STUB = ROOT / "tests" / "cases" / "pump_stub.sp"

CURRENTS  = ["iup_ua", "idn_ua", "iup_fl_ua", "idn_fl_ua", "ratio_up", "ratio_dn"]
MISMATCH  = ["mismatch_pct", "mismatch_at_v", "mismatch_fl_pct", "mismatch_fl_at_v", "mode_diff_pct"]
REPLICA   = ["replica_0v5_mv", "replica_0v9_mv", "replica_1v3_mv"]
FIGURES   = CURRENTS + MISMATCH + ["follower_offset_mv"] + REPLICA
HEADROOM  = [f"{leg}_{side}_v" for leg in ("up_n", "dn_n", "up_fl", "dn_fl") for side in ("lo", "hi")]
EVERY     = FIGURES + HEADROOM

# stub units, slopes and bumps relative to the current at 0.9 V (per V),
# offsets in mV, resistance in ohm
BASE = {"vdd": 1.8, "vddl": 0.9, "vout": 0.9, "iref": "10u",
        "kup": 5, "kdn": 5, "kup_su": 15, "kdn_su": 15,
        "slope_up": 0, "slope_dn": 0, "slope_up_su": 0, "slope_dn_su": 0, "bend": 0,
        "bump": 0, "bump_su": 0, "bump_at": 0.9, "bump_width": 0.005,
        "offset": 0, "offset_slope": 0, "rdump": 1e-3, "replica": 0, "replica_slope": 0,
        "vfail": 2, "vfail_fl": 2, "MC_MM_SWITCH": 0}

IREF         = 10.0
CENTRE       = 0.9
LEVELS       = [round(0.5 + 0.02 * index, 2) for index in range(41)]
MISMATCH_TOL = 0.01
VOLT_TOL     = 1e-4


def deck(cell="stub_pump", stub=STUB, **given) -> str:
    text = bench_output.replaced(DECK.read_text(), r"^(xcp\s.*\s)fastlock_cp$", rf"\g<1>{cell}", "xcp")
    for name in ("vlo", "vhi"):
        if name in given:
            text = bench_output.replaced(text, rf"^\.param {name}\s*=.*$", f".param {name} = {given.pop(name)}", name)
    return bench_output.with_stub(text, stub, {**BASE, **given})


def run_text(tmp_path, **given) -> str:
    done = bench_output.run_deck(tmp_path, "pump.sp", deck(**given))
    return done.stdout + done.stderr


def checked(output: str, wanted) -> dict:
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|warning)\b", line, re.I)]
    if errors:
        raise RuntimeError(f"bench failed: {errors[0]}")
    return bench_output.figures_of(output, wanted)


def run_bench(tmp_path, wanted=FIGURES, **given) -> dict:
    return checked(run_text(tmp_path, **given), wanted)


# A run that aborts leaves ngspice's progress line open, so the next echo
# can start in the middle of a line.
def printed(output: str) -> set:
    return {name for name in EVERY if re.search(rf"(?<![A-Za-z_]){name} = ", output)}


def failed_output(tmp_path, text: str) -> str:
    """Output of a run that must fail, empty where ngspice exits non-zero."""
    try:
        done = bench_output.run_deck(tmp_path, "pump.sp", text)
    except RuntimeError:
        return ""
    return done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Hand model of the stand-in
# ----------------------------------------------------------------------------

def factor(stub, slope, level, bump=0.0) -> float:
    peak = max(0.0, 1 - abs(level - stub["bump_at"]) / stub["bump_width"])
    return 1 + slope * (level - CENTRE) + stub["bend"] * max(level - CENTRE, 0) + bump * peak


def currents(level, fast, **given) -> tuple[float, float]:
    """IUP and IDN in uA at one CPOUT level."""
    stub = {**BASE, **given}
    up = IREF * stub["kup"] * factor(stub, stub["slope_up"], level, stub["bump"])
    down = IREF * stub["kdn"] * factor(stub, stub["slope_dn"], level)
    if fast:
        up += IREF * stub["kup_su"] * factor(stub, stub["slope_up_su"], level, stub["bump_su"])
        down += IREF * stub["kdn_su"] * factor(stub, stub["slope_dn_su"], level)
    return up, down


def mismatch(level, fast, **given) -> float:
    up, down = currents(level, fast, **given)
    return 200 * (up - down) / (up + down)


def reach(leg, side, **given):
    """CPOUT at which a leg without a bump has moved 1% from 0.9 V, or None past the sweep."""
    stub = {**BASE, **given}
    direction, mode = leg.split("_")
    units = [(stub[f"k{direction}"], stub[f"slope_{direction}"])]
    if mode == "fl":
        units.append((stub[f"k{direction}_su"], stub[f"slope_{direction}_su"]))
    slope = sum(count * each for count, each in units) / sum(count for count, _ in units)
    if side == "hi":
        slope += stub["bend"]
    if slope == 0:
        return None
    level = CENTRE + (0.01 / abs(slope) if side == "hi" else -0.01 / abs(slope))
    return level if LEVELS[0] <= level <= LEVELS[-1] else None


# ----------------------------------------------------------------------------
# Currents and fast-lock ratios
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("iref, kup, kdn", [("10u", 5, 4), ("12u", 5, 4), ("10u", 4, 5)],
                         ids=["unequal", "larger_reference", "dn_larger"])
def test_currents_are_the_reference_times_the_units(tmp_path, iref, kup, kdn):
    figures = run_bench(tmp_path, iref=iref, kup=kup, kdn=kdn)
    reference = float(iref.rstrip("u"))
    assert figures["iup_ua"] == pytest.approx(reference * kup, rel=1e-6)
    assert figures["idn_ua"] == pytest.approx(reference * kdn, rel=1e-6)


@pytest.mark.parametrize("vout", [0.7, 0.9, 1.1])
def test_currents_are_read_at_vout(tmp_path, vout):
    given = {"slope_up": 0.1, "slope_dn": -0.05}
    figures = run_bench(tmp_path, vout=vout, **given)
    up, down = currents(vout, False, **given)
    assert figures["iup_ua"] == pytest.approx(up, rel=1e-6)
    assert figures["idn_ua"] == pytest.approx(down, rel=1e-6)


# A bench that printed normal over fast lock would read 0.25 and 0.33.
def test_ratios_are_fast_lock_over_normal(tmp_path):
    figures = run_bench(tmp_path, kup=5, kup_su=15, kdn=5, kdn_su=10)
    assert figures["ratio_up"] == pytest.approx((5 + 15) / 5, rel=1e-6)
    assert figures["ratio_dn"] == pytest.approx((5 + 10) / 5, rel=1e-6)
    assert figures["iup_fl_ua"] == pytest.approx(IREF * 20, rel=1e-6)
    assert figures["idn_fl_ua"] == pytest.approx(IREF * 15, rel=1e-6)


def test_ratios_are_read_at_vout(tmp_path):
    given = {"slope_up_su": 0.2, "slope_dn_su": -0.2}
    figures = run_bench(tmp_path, vout=1.1, **given)
    up, down = currents(1.1, True, **given)
    assert figures["ratio_up"] == pytest.approx(up / (IREF * 5), rel=1e-6)
    assert figures["ratio_dn"] == pytest.approx(down / (IREF * 5), rel=1e-6)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kup, kdn", [(5.1, 4.9), (4.9, 5.1)], ids=["up_larger", "dn_larger"])
def test_unequal_currents_in_both_orders(tmp_path, kup, kdn):
    figures = run_bench(tmp_path, kup=kup, kdn=kdn)
    normal = 200 * (kup - kdn) / (kup + kdn)
    fast = 200 * (kup - kdn) / (kup + kdn + 30)
    assert figures["mismatch_pct"] == pytest.approx(normal, abs=MISMATCH_TOL)
    assert figures["mismatch_fl_pct"] == pytest.approx(fast, abs=MISMATCH_TOL)
    assert (figures["mismatch_pct"] > 0) == (kup > kdn)
    assert (figures["mismatch_fl_pct"] > 0) == (kup > kdn)


# Each profile has a positive maximum and a negative minimum, and the one of
# larger magnitude sits at the given level.
PROFILES = [
    (False, {"kup": 4.98, "kdn": 5.02, "slope_up": 0.04, "slope_dn": -0.04}, 0.5),
    (False, {"kup": 5.02, "kdn": 4.98, "slope_up": 0.04, "slope_dn": -0.04}, 1.3),
    (False, {"kup": 5.02, "kdn": 4.98, "slope_up": -0.04, "slope_dn": 0.04}, 0.5),
    (False, {"kup": 4.98, "kdn": 5.02, "slope_up": -0.04, "slope_dn": 0.04}, 1.3),
    (False, {"kup": 4.98, "kdn": 5.02, "slope_up": 0.04, "slope_dn": -0.04, "bump": 0.1, "bump_at": 0.74}, 0.74),
    (False, {"kup": 5.02, "kdn": 4.98, "slope_up": 0.04, "slope_dn": -0.04, "bump": -0.1, "bump_at": 1.02}, 1.02),
    (True, {"kup_su": 14.94, "kdn_su": 15.06, "slope_up_su": 0.04, "slope_dn_su": -0.04}, 0.5),
    (True, {"kup_su": 15.06, "kdn_su": 14.94, "slope_up_su": 0.04, "slope_dn_su": -0.04}, 1.3),
    (True, {"kup_su": 15.06, "kdn_su": 14.94, "slope_up_su": -0.04, "slope_dn_su": 0.04}, 0.5),
    (True, {"kup_su": 14.94, "kdn_su": 15.06, "slope_up_su": -0.04, "slope_dn_su": 0.04}, 1.3),
    (True, {"kup_su": 14.94, "kdn_su": 15.06, "slope_up_su": 0.04, "slope_dn_su": -0.04,
            "bump_su": 0.1, "bump_at": 0.74}, 0.74),
    (True, {"kup_su": 15.06, "kdn_su": 14.94, "slope_up_su": 0.04, "slope_dn_su": -0.04,
            "bump_su": -0.1, "bump_at": 1.02}, 1.02),
]
PROFILE_IDS = [f"{'fl' if fast else 'normal'}_{'negative' if mismatch(level, fast, **given) < 0 else 'positive'}_at_{level}"
               for fast, given, level in PROFILES]


@pytest.mark.parametrize("fast, given, level", PROFILES, ids=PROFILE_IDS)
def test_the_worst_is_the_signed_value_of_largest_magnitude(tmp_path, fast, given, level):
    profile = [mismatch(point, fast, **given) for point in LEVELS]
    assert max(profile) > 0 > min(profile)
    hand = mismatch(level, fast, **given)
    assert abs(hand) == pytest.approx(max(abs(value) for value in profile))
    figures = run_bench(tmp_path, **given)
    name = "mismatch_fl" if fast else "mismatch"
    assert figures[f"{name}_pct"] == pytest.approx(hand, abs=MISMATCH_TOL)
    assert figures[f"{name}_at_v"] == pytest.approx(level, abs=1e-6)


# 5.01% of the mean, in both modes
@pytest.mark.parametrize("sign", [1, -1], ids=["up_larger", "dn_larger"])
def test_just_past_5_percent_reads_past(tmp_path, sign):
    half = sign * 0.02505
    given = {"kup": 5 * (1 + half), "kdn": 5 * (1 - half), "kup_su": 15 * (1 + half), "kdn_su": 15 * (1 - half)}
    figures = run_bench(tmp_path, **given)
    for name in ("mismatch_pct", "mismatch_fl_pct"):
        assert figures[name] == pytest.approx(sign * 5.01, abs=MISMATCH_TOL / 2)
        assert abs(figures[name]) > 5


# Points of a wider sweep outside 0.5 V to 1.3 V must not count, while both
# end points do.
@pytest.mark.parametrize("span, where, counted", [
    ((0.5, 1.3), 0.5, True),
    ((0.5, 1.3), 1.3, True),
    ((0.3, 1.5), 0.5, True),
    ((0.3, 1.5), 1.3, True),
    ((0.3, 1.5), 0.48, False),
    ((0.3, 1.5), 1.32, False),
])
def test_the_mismatch_holds_0v5_to_1v3(tmp_path, span, where, counted):
    given = {"bump": 0.1, "bump_at": where}
    figures = run_bench(tmp_path, vlo=span[0], vhi=span[1], **given)
    hand = mismatch(where, False, **given) if counted else 0
    assert figures["mismatch_pct"] == pytest.approx(hand, abs=MISMATCH_TOL)
    hand_fl = mismatch(where, True, **given) if counted else 0
    assert figures["mismatch_fl_pct"] == pytest.approx(hand_fl, abs=MISMATCH_TOL)
    if counted:
        assert figures["mismatch_at_v"] == pytest.approx(where, abs=1e-6)


# ----------------------------------------------------------------------------
# Mode difference at 1.15 V
# ----------------------------------------------------------------------------

def mode_difference(**given) -> float:
    """Fast-lock less normal mismatch, halfway between 1.14 V and 1.16 V."""
    return sum(mismatch(level, True, **given) - mismatch(level, False, **given) for level in (1.14, 1.16)) / 2


@pytest.mark.parametrize("given, sign", [
    ({"kup_su": 15.3, "kdn_su": 14.7}, 1),
    ({"kup": 5.1, "kdn": 4.9}, -1),
    ({"slope_up": 0.05, "slope_dn": -0.04, "slope_up_su": 0.02, "slope_dn_su": -0.01, "bend": 0.05}, -1),
    ({"slope_up": -0.05, "slope_dn": 0.04, "slope_up_su": -0.02, "slope_dn_su": 0.01, "bend": 0.05}, 1),
], ids=["fast_lock_larger", "normal_larger", "slopes_negative", "slopes_positive"])
def test_mode_difference_with_its_sign(tmp_path, given, sign):
    hand = mode_difference(**given)
    assert hand * sign > 0.5
    figures = run_bench(tmp_path, **given)
    assert figures["mode_diff_pct"] == pytest.approx(hand, abs=MISMATCH_TOL)


# A bump one sweep point wide counts half at 1.14 V and 1.16 V, and not at all
# one point further out.
@pytest.mark.parametrize("where, weight", [(1.12, 0), (1.14, 0.5), (1.16, 0.5), (1.18, 0)])
def test_mode_difference_between_its_neighbours(tmp_path, where, weight):
    given = {"bump_su": 0.2, "bump_at": where}
    hand = weight * mismatch(where, True, **given)
    assert hand == pytest.approx(mode_difference(**given))
    figures = run_bench(tmp_path, **given)
    assert figures["mode_diff_pct"] == pytest.approx(hand, abs=MISMATCH_TOL)


# ----------------------------------------------------------------------------
# Follower offset
# ----------------------------------------------------------------------------

# offset + offset_slope (CPOUT - 0.9 V) is largest in size at one end
@pytest.mark.parametrize("offset, slope, worst", [
    (1, -15, 7.0),
    (-1, -15, -7.0),
    (1, 15, 7.0),
    (-1, 15, -7.0),
], ids=["positive_low", "negative_high", "positive_high", "negative_low"])
def test_the_offset_is_the_signed_value_of_largest_magnitude(tmp_path, offset, slope, worst):
    figures = run_bench(tmp_path, offset=offset, offset_slope=slope)
    assert figures["follower_offset_mv"] == pytest.approx(worst, abs=1e-3)


# With both directions dumping, DMP takes only the mismatch of the legs
# (2 uA) through rdump.  UP or DN alone would dump 49 uA or more.
@pytest.mark.parametrize("kup, kdn", [(5.1, 4.9), (4.9, 5.1)], ids=["up_larger", "dn_larger"])
def test_the_offset_is_read_with_both_directions_dumping(tmp_path, kup, kdn):
    up, down = currents(CENTRE, True, kup=kup, kdn=kdn)
    figures = run_bench(tmp_path, kup=kup, kdn=kdn, rdump=100)
    assert figures["follower_offset_mv"] == pytest.approx(1e3 * 100 * (up - down) * 1e-6, abs=1e-3)


# A Monte Carlo sample skips the state with both legs dumping and prints
# every other figure as the nominal run does.
def test_a_sample_leaves_out_the_follower_offset(tmp_path):
    given = {"kup": 5.1, "kdn": 4.9, "kup_su": 15.2, "kdn_su": 14.9, "offset": 1}
    for folder in ("nominal", "sample"):
        (tmp_path / folder).mkdir()
    nominal = run_bench(tmp_path / "nominal", **given)
    output = run_text(tmp_path / "sample", MC_MM_SWITCH=1, **given)
    figures = checked(output, CURRENTS + MISMATCH + REPLICA)
    assert "follower_offset_mv" not in printed(output)
    for name, value in figures.items():
        assert value == pytest.approx(nominal[name], rel=1e-6, abs=1e-9), name


# ----------------------------------------------------------------------------
# Replica node against DMP
# ----------------------------------------------------------------------------

# replica + replica_slope (CPOUT - 0.9 V), read at 0.5 V, 0.9 V and 1.3 V in
# both signs of the slope, so that the two ends can't be swapped
@pytest.mark.parametrize("replica, slope", [(0.5, 10), (-0.5, -10)], ids=["rising", "falling"])
def test_the_replica_reads_back_at_each_level(tmp_path, replica, slope):
    figures = run_bench(tmp_path, REPLICA, replica=replica, replica_slope=slope)
    for name, level in zip(REPLICA, (0.5, 0.9, 1.3)):
        assert figures[name] == pytest.approx(replica + slope * (level - CENTRE), abs=1e-3), name


def test_the_replica_is_read_with_up_in_normal_mode(tmp_path):
    # DN dumps through rdump in this state and moves DMP; the replica is
    # taken against DMP, so it stays where it is set
    figures = run_bench(tmp_path, REPLICA, replica=2, rdump=100)
    assert figures["replica_0v9_mv"] == pytest.approx(2, abs=1e-3)


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------

def test_headroom_points_land_where_each_current_moved_1_percent(tmp_path):
    given = {"slope_up": 0.05, "slope_dn": -0.04, "slope_up_su": 0.02, "slope_dn_su": -0.01, "bend": 0.05}
    output = run_text(tmp_path, **given)
    expected = {name: reach(name[:-5], name[-4:-2], **given) for name in HEADROOM}
    present = {name: level for name, level in expected.items() if level is not None}
    assert sorted(set(HEADROOM) - set(present)) == ["dn_fl_lo_v", "dn_n_hi_v"]
    figures = checked(output, list(present))
    for name, level in present.items():
        assert figures[name] == pytest.approx(level, abs=VOLT_TOL), name
    assert printed(output) & set(HEADROOM) == set(present)


# 1% at 0.399 V from vout lands inside the sweep and at 0.401 V past its ends
@pytest.mark.parametrize("distance", [0.399, 0.401], ids=["inside", "past_the_ends"])
def test_headroom_at_the_ends_of_the_sweep(tmp_path, distance):
    slope = 0.01 / distance
    output = run_text(tmp_path, slope_up=slope, slope_dn=-slope)
    names = ["up_n_lo_v", "up_n_hi_v", "dn_n_lo_v", "dn_n_hi_v"]
    if distance < 0.4:
        figures = checked(output, names)
        for name in names:
            level = CENTRE + (distance if name.endswith("hi_v") else -distance)
            assert figures[name] == pytest.approx(level, abs=VOLT_TOL), name
    else:
        checked(output, FIGURES)
        assert printed(output) & set(HEADROOM) == set()


# ----------------------------------------------------------------------------
# Runs that stop short, missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("given", [
    {"vfail": 0.4},
    {"vfail": 0.95},
    {"vfail": 1.25},
    {"vfail_fl": 0.95},
    {"vhi": 1.2},
    {"vlo": 0.6},
], ids=["first_point", "middle", "near_the_top", "fast_lock_only", "span_ends_low", "span_starts_high"])
def test_a_sweep_that_stops_short_gives_no_figure(tmp_path, given):
    output = failed_output(tmp_path, deck(**given))
    assert printed(output) == set()
    with pytest.raises(RuntimeError, match="bench failed"):
        checked(output, FIGURES)


@pytest.mark.parametrize("vout", [0.91, 1.4], ids=["off_the_steps", "past_the_sweep"])
def test_a_vout_off_the_sweep_gives_no_figure(tmp_path, vout):
    output = failed_output(tmp_path, deck(vout=vout))
    assert printed(output) == set()
    with pytest.raises(RuntimeError, match="bench failed"):
        checked(output, FIGURES)


def test_a_missing_stub_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        deck(stub=tmp_path / "nokit_pump.sp")


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, cell="nokit_pump")


@pytest.mark.parametrize("line, garbled", [
    (r"^vcp\s.*$", "vcp  cpout 0 {vout"),
    (r"^\s*tran \$&period .*$", "  tran $&period"),
    (r"^\s*let mm = 200 \* \(iup_n - idn_n\).*$", "  let mm = 200 * (iup_n - idn_n / (iup_n + idn_n) * inside"),
    (r"^\.param span\s*=.*$", ".param span   = {(levels + 3) * period}"),
    (r"^alter @vcp\[pwl\].*$", "* no levels for vcp"),
], ids=["netlist", "analysis", "arithmetic", "span", "levels"])
def test_a_garbled_line_fails(tmp_path, line, garbled):
    output = failed_output(tmp_path, bench_output.replaced(deck(), line, garbled, "garbled"))
    with pytest.raises(RuntimeError, match="bench failed"):
        checked(output, FIGURES)
