# ----------------------------------------------------------------------------
# test_bias_currents.py : bias outputs against the drawn ratios
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

import bench_output
from fusedcells.blocks import fastlock_cp

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias.sp"
NETLIST = ROOT / "netlists" / "fastlock_cp.spice"
FIGURES = ["ivcn_ua", "ivcp_ua", "ibf_ua"]

# from the drawn ratios: 10 uA into one N reference unit of two 3 um fingers,
# the PB feed's two fingers of 3 um give the PB diode's two fingers of 8 um
# 10 uA, and its outputs have two and four such fingers; BP is one N unit
HAND = {"ivcn_ua": 10.0 * 2 / 2, "ivcp_ua": 10.0 * 1, "ibf_ua": 10.0 * 4 / 2}


def test_expected_values_from_the_drawn_arrays():
    assert fastlock_cp.expected_bias_ua() == pytest.approx(HAND, rel=1e-12)


@pytest.mark.parametrize("value, missed", [
    (11.01, True), (8.99, True), (10.99, False), (9.01, False),
])
def test_just_past_ten_percent(value, missed):
    measured = {**HAND, "ivcp_ua": value}
    assert bool(fastlock_cp.bias_misses(measured, HAND)) == missed


@pytest.mark.parametrize("measured", [
    {"ivcn_ua": 10.0, "ibf_ua": 20.0},
    {"ivcn_ua": 10.0, "ivcp_ua": math.nan, "ibf_ua": 20.0},
    {"ivcn_ua": 10.0, "ivcp_ua": "10", "ibf_ua": 20.0},
], ids=["missing", "not finite", "garbled"])
def test_an_unread_current_is_a_miss(measured):
    assert fastlock_cp.bias_misses(measured, HAND) == ["ivcp_ua: not read (%r)" % measured.get("ivcp_ua")]


@pytest.mark.slow
def test_bias_currents_at_tt_against_the_drawn_ratios(tmp_path):
    text = DECK.read_text().replace(".control", f".include {NETLIST}\n.control", 1)
    text = text.replace(".param iref", f".lib {bench_output.kit_library()} tt\n.param vdd=1.8 vddl=0.9\n.param iref", 1)
    done = bench_output.run_deck(tmp_path, "bias.sp", text)
    measured = bench_output.figures_of(done.stdout, FIGURES)
    assert fastlock_cp.bias_misses(measured, fastlock_cp.expected_bias_ua()) == []
