# ----------------------------------------------------------------------------
# test_mim.py : tests of the MiM capacitor and its bench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import pytest

import bench_output
from fusedcells import cells, tech, views
from fusedcells.primitives import mim
from fusedcells.primitives.mim import MimSpec

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mim.sp"
STUB = ROOT / "tests" / "cases" / "mim_stub.sp"

TAGS    = ["w10l10", "w16l16"]
FIGURES = [f"{kind}_{tag}_ff" for tag in TAGS for kind in ("c", "cbot")]

# layers that the cell may draw, with the pins and labels of met2
ALLOWED = {tech.MET2, tech.PIN["met2"], tech.LABEL["met2"], tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.CAPM}


def drawn_layers(canvas) -> set[tuple[int, int]]:
    layout = canvas.layout
    return {(layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes()
            if not canvas.cell.begin_shapes_rec(index).at_end()}


def labels(canvas, layer) -> dict[str, tuple[float, float]]:
    found = {}
    for shape in canvas.cell.shapes(canvas.index(layer)).each():
        if shape.is_text():
            found[shape.text_string] = (shape.text_pos.x * tech.DBU, shape.text_pos.y * tech.DBU)
    return found


# ----------------------------------------------------------------------------
# Spec
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(1.0, 10.0), (10.0, 1.0), (30.0, 1.0), (1.0, 30.0)])
def test_sizes_at_the_limits_build(w, l):
    cap = mim.build(MimSpec(w, l))
    assert cap.circuit.capacitors[0].w == w
    assert cap.circuit.capacitors[0].l == l


@pytest.mark.parametrize("w, l", [(0.995, 10.0), (10.0, 0.995), (30.005, 10.0), (10.0, 30.005)])
def test_sizes_just_past_the_limits_fail(w, l):
    with pytest.raises(ValueError, match="capm.1|largest side"):
        MimSpec(w, l)


@pytest.mark.parametrize("w", ["10", None, True, float("nan"), float("inf"), -10.0, 10.0025])
def test_garbled_sizes_fail(w):
    with pytest.raises(ValueError):
        MimSpec(w, 10.0)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def oblong():
    return mim.build(MimSpec(4.0, 8.5))


def test_cell_name_carries_the_size(oblong):
    assert MimSpec(10.0, 10.0).cell_name() == "mim_w10l10"
    assert oblong.name == "mim_w4l8p5"
    assert oblong.canvas.cell.name == oblong.name


def test_capm_is_w_along_x_and_l_along_y(oblong):
    x0, y0, x1, y1 = oblong.canvas.layer_bbox(tech.CAPM)
    assert (x1 - x0, y1 - y0) == pytest.approx((4.0, 8.5))


def test_pins_are_labelled_met2_buses_across_the_lower_edge(oblong):
    canvas = oblong.canvas
    x0, y0, x1, y1 = canvas.bbox()
    capm = canvas.layer_bbox(tech.CAPM)
    texts = labels(canvas, tech.LABEL["met2"])
    for net in mim.PORTS:
        (metal, box), = canvas.pins[net]
        assert metal == "met2"
        assert (box[0], box[2]) == pytest.approx((x0, x1))
        assert box[3] < capm[1]
        assert box[0] < texts[net][0] < box[2] and box[1] < texts[net][1] < box[3]
    assert canvas.pins["BOT"][0][1][1] > canvas.pins["TOP"][0][1][3]


@pytest.mark.parametrize("spec", cells.MIMS + [MimSpec(4.0, 8.5)], ids=lambda spec: spec.cell_name())
def test_no_layer_below_met2_is_drawn(spec):
    cap = mim.build(spec)
    allowed = {(layer.layer, layer.datatype) for layer in ALLOWED}
    assert drawn_layers(cap.canvas) <= allowed
    assert drawn_layers(cap.canvas) >= {(layer.layer, layer.datatype) for layer in (tech.CAPM, tech.MET4, tech.VIA3)}


def test_a_stray_layer_is_caught(oblong):
    canvas = mim.build(MimSpec(4.0, 8.5)).canvas
    canvas.rect(tech.MET1, 0.0, 0.0, 1.0, 1.0)
    allowed = {(layer.layer, layer.datatype) for layer in ALLOWED}
    assert drawn_layers(canvas) - allowed == {(tech.MET1.layer, tech.MET1.datatype)}


def test_lef_obstructs_met4_over_the_plate(oblong):
    text = views.lef_text(oblong.canvas, oblong.circuit.ports)
    x0, y0, x1, y1 = oblong.canvas.layer_bbox(tech.MET4)
    assert f"    LAYER met4 ;\n      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;\n" in text


def test_island_keeps_clear_of_the_capm(oblong):
    canvas = oblong.canvas
    capm = kdb.Region(canvas.cell.begin_shapes_rec(canvas.index(tech.CAPM)))
    metal = kdb.Region(canvas.cell.begin_shapes_rec(canvas.index(tech.MET3))).merged()
    islands = metal.not_interacting(capm)
    assert islands.count() == 1
    gap = tech.dbu(tech.CAPM_M3_SPACE)
    assert islands.separation_check(capm, gap).is_empty()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_netlist_writes_the_kit_capacitor_top_plate_first(oblong):
    text = views.netlist_text(oblong.circuit)
    assert oblong.circuit.ports == ["TOP", "BOT"]
    assert re.search(r"^xc_plate\n\+ TOP BOT \n\+ sky130_fd_pr__cap_mim_m3_1\n\+ w=4 l=8.5 ", text, re.M), text
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 1


def test_a_repeated_capacitor_fails(oblong):
    with pytest.raises(ValueError, match="repeats"):
        oblong.circuit.mim("plate", "TOP", "BOT", 1.0, 1.0)


def test_signed_off_sizes_are_committed():
    for spec in cells.MIMS:
        cap = mim.build(spec)
        assert (ROOT / "netlists" / f"{cap.name}.spice").read_text() == views.netlist_text(cap.circuit)


# ----------------------------------------------------------------------------
# Bench arithmetic on stand-ins
# ----------------------------------------------------------------------------

STUBS = {"w10l10": "stub_mim", "w16l16": "stub_mim_other"}
BASE = {"cplate": "200f", "cbot": "20f", "ctop": "30f", "cplate_other": "500f", "cbot_other": "50f",
        "wkit": 10, "lkit": 10}


def run_bench(tmp_path, stubs=STUBS, kit=False, **given) -> dict:
    text = DECK.read_text()
    for tag, cell in stubs.items():
        text = bench_output.replaced(text, rf"^(x\w+_{tag}\s.*\s)\S+$", rf"\g<1>{cell}", tag, count=2)
    text = bench_output.with_stub(text, STUB, {**BASE, **given}, kit)
    done = bench_output.run_deck(tmp_path, "mim.sp", text)
    return bench_output.figures_of(done.stdout, FIGURES)


def test_known_capacitors_read_back(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["c_w10l10_ff"] == pytest.approx(200, rel=0.01)
    assert figures["cbot_w10l10_ff"] == pytest.approx(20, rel=0.01)
    assert figures["c_w16l16_ff"] == pytest.approx(500, rel=0.01)
    assert figures["cbot_w16l16_ff"] == pytest.approx(50, rel=0.01)


def test_swapped_roles_read_back_swapped(tmp_path):
    figures = run_bench(tmp_path, cplate="20f", cbot="200f", cplate_other="50f", cbot_other="500f")
    assert figures["c_w10l10_ff"] == pytest.approx(20, rel=0.01)
    assert figures["cbot_w10l10_ff"] == pytest.approx(200, rel=0.01)
    assert figures["c_w16l16_ff"] == pytest.approx(50, rel=0.01)
    assert figures["cbot_w16l16_ff"] == pytest.approx(500, rel=0.01)


def test_top_plate_to_ground_reads_in_neither(tmp_path):
    figures = run_bench(tmp_path, ctop="5p")
    assert figures["c_w10l10_ff"] == pytest.approx(200, rel=0.01)
    assert figures["cbot_w10l10_ff"] == pytest.approx(20, rel=0.01)


def test_just_past_one_percent_is_told_apart(tmp_path):
    figures = run_bench(tmp_path, cplate="202.1f", cbot="20.21f")
    assert figures["c_w10l10_ff"] != pytest.approx(200, rel=0.01)
    assert figures["cbot_w10l10_ff"] != pytest.approx(20, rel=0.01)
    assert figures["c_w10l10_ff"] == pytest.approx(202.1, rel=1e-4)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="bench failed"):
        run_bench(tmp_path, {**STUBS, "w10l10": "nokit_mim"})


# ----------------------------------------------------------------------------
# The kit's model against its area and perimeter coefficients
# ----------------------------------------------------------------------------

def kit_coefficients() -> tuple[float, float]:
    """camimc in F/um2 and cpmimc in F/um, of the typical corner."""
    text = (bench_output.kit_library().parent / "rescap" / "res_typical__cap_typical__lin.spice").read_text()
    values = {}
    for name in ("camimc", "cpmimc"):
        found = re.findall(rf"(?im)^\+\s*{name}\s*=\s*(\S+)", text)
        assert len(found) == 1, (name, found)
        values[name] = float(found[0])
    return values["camimc"], values["cpmimc"]


def test_kit_model_against_the_hand_value(tmp_path):
    figures = run_bench(tmp_path, {**STUBS, "w10l10": "stub_kit"}, kit=True, wkit=10, lkit=10)
    area, perimeter = kit_coefficients()
    hand = 1e15 * (area * 10 * 10 + perimeter * 2 * (10 + 10))
    assert figures["c_w10l10_ff"] == pytest.approx(hand, rel=0.10)
    assert figures["cbot_w10l10_ff"] == pytest.approx(0, abs=1e-6)
