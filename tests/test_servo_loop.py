# ----------------------------------------------------------------------------
# test_servo_loop.py : phase margin of the P gate servo and its arithmetic
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from fusedcells.checks import servo_loop

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlists" / "fastlock_cp.spice"
LIMITS = ROOT / "signoff" / "fastlock_cp.limits.toml"


def sweep(gain, start=1e3, stop=1e9, per_decade=200):
    count = int(per_decade * math.log10(stop / start)) + 1
    frequencies = [start * 10 ** (k / per_decade) for k in range(count)]
    return frequencies, [gain(1j * frequency) for frequency in frequencies]


def two_poles(dc, first, second):
    return lambda jf: dc / ((1 + jf / first) * (1 + jf / second))


def exact_two_poles(dc, first, second):
    """Unity-gain frequency and phase margin of dc / ((1 + jf/f1)(1 + jf/f2)), solved exactly."""
    # |T|^2 = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


# arithmetic against exact values

@pytest.mark.parametrize("dc, first, second", [(1000, 5e3, 2e7), (300, 1e4, 5e6), (2000, 4e3, 3e7)])
def test_two_poles_read_back(dc, first, second):
    frequencies, gain = sweep(two_poles(dc, first, second))
    figures = servo_loop.margin(frequencies, gain)
    unity, phase_margin = exact_two_poles(dc, first, second)
    assert figures["low_gain"] == pytest.approx(abs(gain[0]), rel=1e-12)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=5e-3)
    assert figures["phase_margin_deg"] == pytest.approx(phase_margin, abs=0.2)


def test_a_third_pole_takes_phase():
    third = lambda jf: two_poles(1000, 5e3, 2e7)(jf) / (1 + jf / 5e7)
    unity, phase_margin = exact_two_poles(1000, 5e3, 2e7)
    taken = math.degrees(math.atan(unity / 5e7))
    assert servo_loop.margin(*sweep(third))["phase_margin_deg"] == pytest.approx(phase_margin - taken, abs=0.5)


def test_phase_is_unwrapped_past_minus_180():
    # four poles take the phase below -180 degrees before the gain falls through 1
    four = lambda jf: 1e4 / (1 + jf / 1e3) ** 4
    figures = servo_loop.margin(*sweep(four, start=10, stop=1e6))
    assert figures["phase_margin_deg"] < 0


# the first fall through 1 counts, with the peak after it or before it

def test_first_crossing_with_a_later_peak():
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    gain = [10 + 0j, 2 + 0j, 0.5 + 0j, 3 + 0j, 0.1 + 0j]
    # halfway in log|T| between 10 kHz and 100 kHz
    assert servo_loop.margin(frequencies, gain)["unity_mhz"] == pytest.approx(10 ** 4.5 / 1e6, rel=1e-9)


def test_first_crossing_with_an_earlier_peak():
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    gain = [2 + 0j, 30 + 0j, 4 + 0j, 0.4 + 0j, 2 + 0j]
    share = math.log(4) / (math.log(4) - math.log(0.4))
    assert servo_loop.margin(frequencies, gain)["unity_mhz"] == pytest.approx(10 ** (5 + share) / 1e6, rel=1e-9)


# the margin's limit

@pytest.mark.parametrize("value, missed", [(44.9, True), (45.1, False)])
def test_just_past_the_limit(value, missed):
    assert bool(servo_loop.margin_misses({"phase_margin_deg": value})) == missed


@pytest.mark.parametrize("figures", [{}, {"phase_margin_deg": math.nan}, {"phase_margin_deg": "60"}],
                         ids=["missing", "not finite", "garbled"])
def test_an_unread_margin_is_a_miss(figures):
    assert servo_loop.margin_misses(figures)


# inputs that give no figure

@pytest.mark.parametrize("frequencies, gain, message", [
    ([1e3], [10 + 0j], "too few"),
    ([1e3, 1e4, 1e5], [10 + 0j, 2 + 0j], "too few"),
    ([1e3, 1e5, 1e4], [10 + 0j, 2 + 0j, 0.5 + 0j], "not rising"),
    ([1e3, 1e4, 1e5], [10 + 0j, math.nan + 0j, 0.5 + 0j], "not finite"),
    ([1e3, 1e4, 1e5], [0.9 + 0j, 0.5 + 0j, 0.1 + 0j], "not above 1"),
    ([1e3, 1e4, 1e5], [10 + 0j, 5 + 0j, 2 + 0j], "never falls"),
], ids=["one point", "lengths", "unsorted", "nan", "below one", "no crossing"])
def test_bad_loop_gain_fails(frequencies, gain, message):
    with pytest.raises(servo_loop.LoopError, match=message):
        servo_loop.margin(frequencies, gain)


def test_a_garbled_data_line_fails(tmp_path):
    data = tmp_path / "loop.txt"
    data.write_text("1000 10 0\n10000 five 0\n")
    with pytest.raises(servo_loop.LoopError, match="not a frequency"):
        servo_loop.read_data(data)


def test_a_netlist_without_the_servo_fails():
    with pytest.raises(servo_loop.LoopError, match="no servo"):
        servo_loop.broken(".SUBCKT other A B\n.ENDS\n")


@pytest.mark.parametrize("line, moved", [
    ("+ MA RPL T VSS", "+ MA RPLX T VSS"),
    ("+ DA RPL TP VDD", "+ DA RPLX TP VDD"),
], ids=["N pair", "P pair"])
def test_a_netlist_whose_servo_input_moved_fails(line, moved):
    text = NETLIST.read_text().replace(line, moved)
    with pytest.raises(servo_loop.LoopError, match="exactly once"):
        servo_loop.broken(text)


def test_the_break_sits_inside_the_servo():
    text = servo_loop.broken(NETLIST.read_text())
    servo = text[text.index(servo_loop.SERVO):]
    servo = servo[:servo.index(".ENDS")]
    assert all(line in servo for line in servo_loop.BROKEN_INPUTS) and servo_loop.BREAK in servo
    assert not any(line in text for line in servo_loop.INPUTS)


def test_unknown_passives_fail(tmp_path):
    with pytest.raises(servo_loop.LoopError, match="not known"):
        servo_loop.models({"name": "xx", "process": "tt", "res": "nokit"}, tmp_path)


# the servo itself, every corner at both ends of the range

@pytest.mark.slow
def test_servo_phase_margin_at_every_corner(tmp_path):
    kit = servo_loop.kit_models()
    misses = []
    for corner in servo_loop.corners(LIMITS):
        for cpout in servo_loop.LEVELS:
            figures = servo_loop.run(NETLIST, corner, cpout, tmp_path / f"{corner['name']}_{cpout}", kit)
            misses += [f"{corner['name']} {cpout} V: {miss}" for miss in servo_loop.margin_misses(figures)]
    assert misses == []
