# ----------------------------------------------------------------------------
# test_flswitch_bench.py : arithmetic of the FL switch bench on stand-ins
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import bench_output
from test_switch_bench import oxide_capacitance

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "flswitch.sp"
STUB = ROOT / "tests" / "cases" / "flswitch_stub.sp"

FIGURES = ["ron_ohm", "ron_worst_v", "q_exit_fc", "q_exit_cpout_fc", "q_exit_rz_fc",
           "q_exit_0v5_fc", "q_exit_0v9_fc", "q_exit_1v3_fc"]

# stub resistance in ohm, capacitances in F, injected charge in C
BASE = {"vdd": 1.8, "rstub": 300.0, "rslope": 0.0,
        "cfl_cp": 0, "cfb_cp": 0, "cfl_rz": 0, "cfb_rz": 0,
        "qlevel": 0, "qslope": 0, "wfet": 8, "lfet": 4}

# RZ sits 10 mV above CPOUT in the sweep, so the stub sees the mean
STEP = 0.010


def deck(cell="stub_switch", kit=False, extra="", tfl=None, **given) -> str:
    text = bench_output.replaced(DECK.read_text(), r"^(xsw\s.*\s)fl_switch$", rf"\g<1>{cell}", "xsw")
    if tfl is not None:
        text = bench_output.replaced(text, r"^\.param tfl\s*=.*$", f".param tfl   = {tfl}", "tfl")
    text = bench_output.with_stub(text, STUB, {**BASE, **given}, kit)
    return text.replace(".endc", f"{extra}.endc", 1)


def run_bench(tmp_path, wanted=FIGURES, **options) -> dict:
    done = bench_output.run_deck(tmp_path, "flswitch.sp", deck(**options))
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(error|warning)\b", line, re.I)]
    if errors:
        raise RuntimeError(f"bench failed: {errors[0]}")
    return bench_output.figures_of(done.stdout, wanted)


# ----------------------------------------------------------------------------
# On-resistance
# ----------------------------------------------------------------------------

def test_a_known_resistance_reads_back(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["ron_ohm"] == pytest.approx(300, rel=1e-6)


def test_just_past_the_limit_reads_past(tmp_path):
    figures = run_bench(tmp_path, rstub=500.5)
    assert figures["ron_ohm"] == pytest.approx(500.5, abs=0.01)
    assert figures["ron_ohm"] > 500


@pytest.mark.parametrize("rslope, level", [(-100.0, 0.5), (100.0, 1.3)], ids=["peak_low", "peak_high"])
def test_the_worst_is_the_largest_over_the_sweep(tmp_path, rslope, level):
    figures = run_bench(tmp_path, rslope=rslope)
    expected = 300 + rslope * (level + STEP / 2 - 0.9)
    assert expected > 339
    assert figures["ron_ohm"] == pytest.approx(expected, rel=1e-6)
    assert figures["ron_worst_v"] == pytest.approx(level, abs=1e-9)


def test_an_open_switch_reads_no_resistance(tmp_path):
    figures = run_bench(tmp_path, rstub="1e15")
    assert figures["ron_ohm"] >= 1e12


# ----------------------------------------------------------------------------
# Exit charge, both senses, each node once
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("coupling, charge", [
    ({"cfl_cp": "1f"}, -1.8),
    ({"cfb_cp": "1f"}, 1.8),
    ({"cfl_rz": "1f"}, -1.8),
    ({"cfb_rz": "1f"}, 1.8),
], ids=["fl_on_cpout", "flb_on_cpout", "fl_on_rz", "flb_on_rz"])
def test_a_known_coupling_reads_c_dv(tmp_path, coupling, charge):
    figures = run_bench(tmp_path, **coupling)
    assert figures["q_exit_fc"] == pytest.approx(charge, rel=0.1)


def test_charge_into_rz_alone_is_counted_once(tmp_path):
    figures = run_bench(tmp_path, cfb_rz="1f")
    assert figures["q_exit_rz_fc"] == pytest.approx(1.8, rel=0.1)
    assert figures["q_exit_cpout_fc"] == pytest.approx(0, abs=0.01)
    assert figures["q_exit_fc"] == pytest.approx(1.8, rel=0.1)


def test_charge_into_cpout_alone_is_counted_once(tmp_path):
    figures = run_bench(tmp_path, cfl_cp="1f")
    assert figures["q_exit_cpout_fc"] == pytest.approx(-1.8, rel=0.1)
    assert figures["q_exit_rz_fc"] == pytest.approx(0, abs=0.01)
    assert figures["q_exit_fc"] == pytest.approx(-1.8, rel=0.1)


def test_charges_on_both_nodes_add(tmp_path):
    figures = run_bench(tmp_path, cfl_cp="1f", cfl_rz="0.5f")
    assert figures["q_exit_fc"] == pytest.approx(-2.7, rel=0.1)


def test_opposite_couplings_cancel(tmp_path):
    figures = run_bench(tmp_path, cfl_cp="1f", cfb_rz="1f")
    assert figures["q_exit_fc"] == pytest.approx(0, abs=0.01)
    assert figures["q_exit_cpout_fc"] == pytest.approx(-1.8, rel=0.1)
    assert figures["q_exit_rz_fc"] == pytest.approx(1.8, rel=0.1)


# the injected charge is qlevel * (1 + qslope * (level - 0.9 V))
@pytest.mark.parametrize("qlevel, qslope, worst", [
    ("1f", 1.0, 1.4),
    ("1f", -1.0, 1.4),
    ("-1f", 1.0, -1.4),
    ("0.4f", -3.0, 0.88),
    ("0.4f", 3.0, 0.88),
    ("-0.2f", 4.0, -0.52),
], ids=["rising", "falling", "negative", "positive_at_0v5", "positive_at_1v3", "negative_beats_positive"])
def test_the_worst_charge_is_the_largest_in_size_with_its_sign(tmp_path, qlevel, qslope, worst):
    figures = run_bench(tmp_path, qlevel=qlevel, qslope=qslope)
    assert figures["q_exit_fc"] == pytest.approx(worst, rel=0.1)
    others = [figures[f"q_exit_{tag}_fc"] for tag in ("0v5", "0v9", "1v3")]
    assert max(others, key=abs) == figures["q_exit_fc"]


# ----------------------------------------------------------------------------
# Channel charge of a real nfet against W L Cox (Vgs - Vth)
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def real_nfet(tmp_path_factory):
    """One nfet at 0.5 V with a 100 ps edge, and its Vgs and Vth at that level."""
    device = "@m.xsw.xm.msky130_fd_pr__nfet_01v8_lvt"
    extra = ("alterparam exit = 0\nalterparam vr = 0.5\nreset\nop\n"
             f'let vgs = {device}[vgs]\necho "vgs = $&vgs"\n'
             f'let vth = {device}[vth]\necho "vth = $&vth"\n')
    return run_bench(tmp_path_factory.mktemp("kit"), wanted=FIGURES + ["vgs", "vth"],
                     cell="stub_nfet", kit=True, tfl="100p", extra=extra)


def channel_charge(figures) -> float:
    """The whole channel charge in fC, with the sign of electrons."""
    overdrive = figures["vgs"] - figures["vth"]
    assert overdrive > 0.5, overdrive
    return -1e15 * BASE["wfet"] * 1e-6 * BASE["lfet"] * 1e-6 * oxide_capacitance() * overdrive


@pytest.mark.slow
def test_a_fast_edge_splits_the_channel_charge_in_half(real_nfet):
    half = channel_charge(real_nfet) / 2
    assert real_nfet["q_exit_cpout_fc"] / half == pytest.approx(1, abs=0.35)
    assert real_nfet["q_exit_rz_fc"] / half == pytest.approx(1, abs=0.35)


@pytest.mark.slow
def test_both_nodes_sum_to_the_channel_charge(real_nfet):
    assert real_nfet["q_exit_fc"] / channel_charge(real_nfet) == pytest.approx(1, abs=0.35)


# ----------------------------------------------------------------------------
# Runs that stop short, and a missing cell
# ----------------------------------------------------------------------------

# ngspice exits non-zero after a failed analysis, and the bench prints its
# figures as "incomplete", so either stops the run
def test_a_sweep_that_stops_short_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, cell="stub_diverge")


def test_an_exit_that_stops_short_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, cell="stub_diverge_exit")


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, cell="nokit_switch")
