# ----------------------------------------------------------------------------
# test_bench_output.py : tests of the bench parser and deck edits
# ----------------------------------------------------------------------------

import pytest

import bench_output
from bench_output import figures_of

WANTED = ["delay_ns", "pass", "q_n8_fc"]


def test_figures_read_back():
    output = "Note: a line that is no figure\ndelay_ns = 1.5\npass = 1\n  q_n8_fc = -4.9  \n"
    assert figures_of(output, WANTED) == {"delay_ns": 1.5, "pass": 1.0, "q_n8_fc": -4.9}


def test_output_without_figures_fails():
    with pytest.raises(RuntimeError, match="printed 0 times"):
        figures_of("Note: Simulation executed from .control section\n", WANTED)


def test_output_missing_one_figure_fails():
    output = "\n".join(f"{name} = 1" for name in WANTED[1:])
    with pytest.raises(RuntimeError, match=WANTED[0]):
        figures_of(output, WANTED)


def test_a_figure_printed_twice_fails():
    output = "\n".join(f"{name} = 1" for name in WANTED + ["pass"])
    with pytest.raises(RuntimeError, match="pass printed 2 times"):
        figures_of(output, WANTED)


@pytest.mark.parametrize("value", ["nan", "1e400", "-", "inf"])
def test_a_garbled_figure_fails(value):
    output = "\n".join(f"{name} = {value if name == 'q_n8_fc' else 1}" for name in WANTED)
    with pytest.raises(RuntimeError, match="q_n8_fc"):
        figures_of(output, WANTED)


# deck edits

def test_a_replaced_line_must_match_exactly_once():
    deck = "xa a b cell\nxb a b cell\n"
    assert bench_output.replaced(deck, r"^(xa\s.*\s)cell$", r"\g<1>stub", "xa") == "xa a b stub\nxb a b cell\n"
    with pytest.raises(AssertionError, match="2 lines matched"):
        bench_output.replaced(deck, r"^(x\w\s.*\s)cell$", r"\g<1>stub", "x")
    with pytest.raises(AssertionError, match="0 lines matched"):
        bench_output.replaced(deck, r"^(xc\s.*\s)cell$", r"\g<1>stub", "xc")


def test_a_stub_goes_ahead_of_the_control_block(tmp_path):
    stub = tmp_path / "stub.sp"
    stub.write_text("* stand-in\n")
    deck = bench_output.with_stub("* deck\n.control\n.endc\n", stub, {"a": 1, "b": "2p"})
    assert deck == f"* deck\n.param a=1 b=2p\n.include {stub}\n.control\n.endc\n"


def test_a_missing_stub_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        bench_output.with_stub("* deck\n.control\n.endc\n", tmp_path / "nokit_stub.sp", {})
