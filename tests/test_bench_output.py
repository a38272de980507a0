# ----------------------------------------------------------------------------
# test_bench_output.py : tests of the bench figure parser
# ----------------------------------------------------------------------------

import pytest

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
