# ----------------------------------------------------------------------------
# test_switch_bench.py : arithmetic of the switch bench on stand-in cells
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import bench_output

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "switch.sp"
STUB = ROOT / "tests" / "cases" / "switch_stub.sp"

PAIRS   = ["p16", "p48", "n8", "n24"]
GATES   = ["tg8", "tg16"]
LEVELS  = {"0v5": 0.5, "0v9": 0.9, "1v3": 1.3}
FIGURES = [f"ron_{tag}_{level}_ohm" for tag in PAIRS + GATES for level in LEVELS] + \
          [f"q_{tag}_fc" for tag in PAIRS + GATES]

STUBS = {"p16": "stub_ppair", "p48": "stub_ppair", "n8": "stub_npair",
         "n24": "stub_npair", "tg8": "stub_gate", "tg16": "stub_gate"}
BASE = {"vdd": 1.8, "rstub": 1000.0, "rslope": 0.0, "cstub": "1f", "cen": "1f", "cenb": "1f",
        "wfet": 8, "lfet": 4}

EPSILON_0 = 8.8541878128e-12


def figures_of(output: str, wanted=FIGURES) -> dict:
    return bench_output.figures_of(output, wanted)


def run_bench(tmp_path, cells=STUBS, kit=False, extra="", wanted=FIGURES, **given) -> dict:
    text = DECK.read_text()
    for tag, cell in cells.items():
        text = bench_output.replaced(text, rf"^(x{tag}\s.*\s)\S+$", rf"\g<1>{cell}", tag)
    text = bench_output.with_stub(text, STUB, {**BASE, **given}, kit)
    text = text.replace(".endc", f"{extra}.endc", 1)
    done = bench_output.run_deck(tmp_path, "switch.sp", text)
    return figures_of(done.stdout, wanted)


# on-resistance

def test_a_known_resistance_reads_back(tmp_path):
    figures = run_bench(tmp_path)
    for tag in PAIRS + GATES:
        for level in LEVELS:
            assert figures[f"ron_{tag}_{level}_ohm"] == pytest.approx(1000, rel=1e-6), (tag, level)


def test_each_level_reads_its_own_resistance(tmp_path):
    figures = run_bench(tmp_path, rslope=1000.0)
    for tag in PAIRS + GATES:
        for level, volts in LEVELS.items():
            assert figures[f"ron_{tag}_{level}_ohm"] == pytest.approx(1000 + 1000 * volts, rel=1e-6), (tag, level)


def test_just_past_a_round_resistance(tmp_path):
    figures = run_bench(tmp_path, rstub=1001.0)
    assert figures["ron_n8_0v9_ohm"] == pytest.approx(1001, abs=0.01)
    assert figures["ron_tg16_1v3_ohm"] == pytest.approx(1001, abs=0.01)


# injected charge, both senses

def test_a_falling_gate_draws_charge_out_of_the_node(tmp_path):
    figures = run_bench(tmp_path, cstub="1f")
    assert figures["q_n8_fc"] == pytest.approx(-1.8, abs=1e-4)
    assert figures["q_n24_fc"] == pytest.approx(-1.8, abs=1e-4)


def test_a_rising_gate_pushes_charge_into_the_node(tmp_path):
    figures = run_bench(tmp_path, cstub="1f")
    assert figures["q_p16_fc"] == pytest.approx(1.8, abs=1e-4)
    assert figures["q_p48_fc"] == pytest.approx(1.8, abs=1e-4)


@pytest.mark.parametrize("cen, cenb, charge", [
    ("2f", "1f", -1.8),
    ("1f", "2f", 1.8),
    ("1f", "1f", 0.0),
])
def test_a_gate_nets_its_two_couplings(tmp_path, cen, cenb, charge):
    figures = run_bench(tmp_path, cen=cen, cenb=cenb)
    assert figures["q_tg8_fc"] == pytest.approx(charge, abs=1e-4)
    assert figures["q_tg16_fc"] == pytest.approx(charge, abs=1e-4)


def test_just_past_a_round_charge(tmp_path):
    figures = run_bench(tmp_path, cstub="1.01f")
    assert figures["q_n8_fc"] == pytest.approx(-1.818, abs=1e-4)


# channel charge of a real nfet against W L Cox (Vgs - Vth) / 2

def oxide_capacitance() -> float:
    """epsrox * epsilon_0 / toxe of the nfet_01v8_lvt model, the same in each of its bins, in F/m2."""
    models = bench_output.kit_library().parent / "continuous" / "models_fet.spice"
    values = set()
    for block in re.split(r"(?im)^\.model ", models.read_text())[1:]:
        if block.lower().startswith("nlowvt_model."):
            toxe = float(re.search(r"(?i)\btoxe\s*=\s*(\S+)", block).group(1))
            epsrox = float(re.search(r"(?i)\bepsrox\s*=\s*(\S+)", block).group(1))
            values.add(epsrox * EPSILON_0 / toxe)
    assert len(values) == 1, values
    return values.pop()


def operating_point(tag: str) -> str:
    """Control lines that print Vgs and Vth of the nfet in slot TAG."""
    device = f"@m.x{tag}.xm.msky130_fd_pr__nfet_01v8_lvt"
    return (f'let vgs_{tag} = {device}[vgs]\necho "vgs_{tag} = $&vgs_{tag}"\n'
            f'let vth_{tag} = {device}[vth]\necho "vth_{tag} = $&vth_{tag}"\n')


@pytest.fixture(scope="module")
def real_nfets(tmp_path_factory):
    """n8 holds an nfet with its body at ground, n24 one with its body on S."""
    cells = {**STUBS, "n8": "stub_nfet", "n24": "stub_nfet_tied"}
    extra = "op\n" + operating_point("n8") + operating_point("n24")
    wanted = FIGURES + ["vgs_n8", "vth_n8", "vgs_n24", "vth_n24"]
    return run_bench(tmp_path_factory.mktemp("kit"), cells, kit=True, extra=extra, wanted=wanted)


def hand_charge(figures, tag) -> float:
    """Half the channel charge, in fC, with the sign of electrons."""
    cox = oxide_capacitance()
    overdrive = figures[f"vgs_{tag}"] - figures[f"vth_{tag}"]
    assert overdrive > 0.2, overdrive
    return -1e15 * BASE["wfet"] * 1e-6 * BASE["lfet"] * 1e-6 * cox * overdrive / 2


@pytest.mark.xfail(strict=True, reason="reads 1.37 times the hand figure: with Vsb = 0.9 V the overdrive is "
                   "0.31 V, and the model's charge threshold lies below its Vth (voffcv = -0.17 V)")
def test_channel_charge_with_the_body_at_ground(real_nfets):
    assert real_nfets["q_n8_fc"] / hand_charge(real_nfets, "n8") == pytest.approx(1, abs=0.3)


def test_channel_charge_with_the_body_on_the_source(real_nfets):
    assert real_nfets["q_n24_fc"] / hand_charge(real_nfets, "n24") == pytest.approx(1, abs=0.3)


# missing input

def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, {**STUBS, "n8": "nokit_switch"})
