import cmath
import math

import pytest

from kirtile import loopgain

SCHEMATIC = """* kt_guard
.subckt kt_guard_pair DA DB GA GB S VSS
xa_1 DA GA S VSS sg13_lv_nmos w=1u l=1u ng=1
.ends kt_guard_pair
.subckt kt_guard OUT GUARD IBIAS VDD VSS
xrin OUT INP VSS rppd w=0.5u l=43u
xrfb GUARD INN VSS rppd w=0.5u l=43u
xpair A B INP INN S VSS kt_guard_pair
.ends kt_guard
"""

# extracted: pieces of split nets, a coupling capacitor and the feedback resistor written the other way round
EXTRACTED = """* kt_guard, extracted by Magic
.subckt kt_guard OUT GUARD IBIAS VDD VSS
X130 inp__a_1240_21228t0 OUT__label4xt0 VSS rppd l=43u w=0.5u b=0 postsim=1
X68 inn__a_1740_21228t0 GUARD__label2xt6
+ VSS rppd l=43u w=0.5u b=0 postsim=1
Cw7 GUARD__label2xt6 inn__a_1740_21228t3 1.2e-16
Rw3 GUARD GUARD__label2xt6 12.5
.ends
"""


def test_open_loop_moves_the_feedback_end_of_a_schematic_to_a_port():
    opened = loopgain.open_loop(SCHEMATIC, "kt_guard", "GUARD", "INN", "rppd", "GF")
    lines = opened.splitlines()
    assert lines[0] == ".subckt kt_guard_open OUT GUARD IBIAS VDD VSS GF"
    assert "xrfb GF INN VSS rppd w=0.5u l=43u" in lines
    assert "xrin OUT INP VSS rppd w=0.5u l=43u" in lines
    assert lines[-1] == ".ends kt_guard_open"
    # the pair's definition stays where it was
    assert "kt_guard_pair DA" not in opened


def test_open_loop_finds_the_pieces_of_an_extraction():
    opened = loopgain.open_loop(EXTRACTED, "kt_guard", "GUARD", "INN", "rppd", "GF")
    assert "X68 inn__a_1740_21228t0 GF VSS rppd l=43u w=0.5u b=0 postsim=1" in opened.splitlines()
    # the coupling capacitor and the wire stay on GUARD
    assert "Cw7 GUARD__label2xt6 inn__a_1740_21228t3 1.2e-16" in opened
    assert opened.splitlines()[-1] == ".ends kt_guard_open"


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("xrfb GUARD INN", "xrfb GUARD INX"), "0 rppd instances"),
    (SCHEMATIC.replace("xrin OUT INP", "xrin GUARD INN"), "2 rppd instances"),
    (SCHEMATIC.replace(".subckt kt_guard OUT", ".subckt kt_other OUT"), "0 definitions"),
    (SCHEMATIC.replace(".ends kt_guard\n", ""), "has no .ends"),
])
def test_open_loop_refuses_anything_but_one_feedback_resistor(text, message):
    with pytest.raises(loopgain.LoopError, match=message):
        loopgain.open_loop(text, "kt_guard", "GUARD", "INN", "rppd", "GF")


@pytest.mark.parametrize("net, node, expected", [("GUARD", "GUARD", True), ("GUARD", "guard__label2xt6", True),
                                                  ("GUARD", "GUARDX", False), ("INN", "inn_a", False)])
def test_pieces(net, node, expected):
    assert loopgain.piece_of(node, net) is expected


def amplifier(gain, source, load):
    """Middlebrook's two ratios for an amplifier of gain -gain behind source ohm into load ohm,
    which it senses: Tv = gain + source/load and Ti = (gain + 1) load/source."""
    return gain + source / load, (gain + 1) * load / source


@pytest.mark.parametrize("gain, source, load", [(100, 50e3, 80e3), (100, 80e3, 50e3), (3 - 2j, 1e3, 1e6 - 5e5j)])
def test_return_ratio_is_the_loop_gain_whatever_the_impedances(gain, source, load):
    voltage, current = amplifier(gain, source, load)
    assert loopgain.return_ratio(voltage, current) == pytest.approx(gain * load / (source + load))


def test_return_ratio_refuses_ratios_that_cancel():
    with pytest.raises(loopgain.LoopError):
        loopgain.return_ratio(-1, -1)


def two_poles(gain, first, second, frequencies):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def sweep(start=10.0, stop=1e8, per_decade=20):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def exact(gain, first, second):
    """Unity-gain frequency and phase margin of two_poles, by bisection on |T| = 1."""
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_poles(gain, first, second, [middle])[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


@pytest.mark.parametrize("second", [150e3, 60e3, 400e3])
def test_margin_of_two_poles(second):
    frequencies = sweep()
    found = loopgain.margin(frequencies, two_poles(1e4, 20.0, second, frequencies))
    expected = exact(1e4, 20.0, second)
    # log interpolation between points 12 % apart
    assert found[0] == pytest.approx(expected[0], rel=0.01)
    assert found[1] == pytest.approx(expected[1], abs=0.3)


def test_margin_below_zero_is_not_wrapped():
    # three poles put the phase past -180 degrees before unity
    frequencies = sweep()
    gains = [value / (1 + 1j * f / 30e3) for value, f in zip(two_poles(1e4, 20.0, 30e3, frequencies), frequencies)]
    frequency, degrees = loopgain.margin(frequencies, gains)
    assert -60 < degrees < 0 and 30e3 < frequency < 200e3


def test_margin_takes_the_first_fall_through_unity():
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    gains = [10, 2, 0.5, 2, 0.1]
    frequency, _ = loopgain.margin(frequencies, [complex(value) for value in gains])
    assert 1e4 < frequency < 1e5


@pytest.mark.parametrize("frequencies, gains, message", [
    ([1e3, 1e4], [0.5, 0.1], "starts at or below unity"),
    ([1e3, 1e4], [10, 2], "never falls through unity"),
    ([1e3, 1e4], [-10, -0.1], "not negative feedback"),
    ([1e3, 1e4], [10, float("nan")], "not finite"),
    ([1e3], [10], "one point"),
    ([1e3, 1e4, 1e5], [10, 0.1], "differ in length"),
])
def test_margin_refuses_a_loop_it_cannot_read(frequencies, gains, message):
    with pytest.raises(loopgain.LoopError, match=message):
        loopgain.margin(frequencies, [complex(value) for value in gains])


@pytest.mark.parametrize("margins, expected", [
    ({"a": (1e5, 40.0), "b": (2e5, 30.0)}, "b"),
    ({"a": (2e5, 30.0), "b": (1e5, 40.0)}, "a"),
    ({"a": (1e5, 30.0), "b": (2e5, 30.0)}, "a"),
    ({"a": (1e5, 45.001), "b": (1e5, 44.999), "c": (1e5, 60.0)}, "b"),
])
def test_least_picks_the_least_margin_in_either_order(margins, expected):
    assert loopgain.least(margins) == expected


@pytest.mark.parametrize("margins", [{}, {"a": (1e5, float("nan"))}, {"a": (float("inf"), 40.0)}])
def test_least_refuses_missing_or_garbled_margins(margins):
    with pytest.raises(loopgain.LoopError):
        loopgain.least(margins)


WRDATA = """ frequency       v(g)            v(g)            i(vx)           i(vx)
 1.00000000e+01  2.0e+00 -1.0e+00  3.0e-06  0.0e+00
 1.00000000e+02  1.0e+00 -2.0e+00  1.0e-06  1.0e-06
"""


def test_read_wrdata_pairs_real_and_imaginary_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(WRDATA)
    columns = loopgain.read_wrdata(path)
    assert columns["frequency"] == [10.0, 100.0]
    assert columns["v(g)"] == [2 - 1j, 1 - 2j]
    assert columns["i(vx)"] == [3e-6, 1e-6 + 1e-6j]


@pytest.mark.parametrize("text", ["", WRDATA.splitlines()[0] + "\n", WRDATA.replace("3.0e-06", "3.0x-06"),
                                  WRDATA.replace(" 0.0e+00\n", "\n")])
def test_read_wrdata_refuses_empty_or_garbled_files(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(loopgain.LoopError):
        loopgain.read_wrdata(path)


def test_phase_of_unwrapped_gain_is_continuous():
    frequencies = sweep(10, 1e6, 40)
    gains = two_poles(1e4, 20.0, 50e3, frequencies)
    _, degrees = loopgain.margin(frequencies, gains)
    assert degrees == pytest.approx(180 + math.degrees(cmath.phase(two_poles(1e4, 20.0, 50e3, [exact(1e4, 20.0, 50e3)[0]])[0])),
                                    abs=0.3)
