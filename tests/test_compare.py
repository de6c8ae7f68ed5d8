import pytest

from kirtile import compare

HEADER = "row,where,value,unit,netlist\n"
LOG = """
Circuit: kt_channel schematic at one point, tt, 1.2 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
channel_ron_ohm = 1623.05
leakage_high_na = -0.0152298
Note: Simulation executed from .control section
"""


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_figure_read(tmp_path):
    path = values(tmp_path, HEADER + "channel_ron_mid,ss_hot,2908.77,ohm,layout\nchannel_ron_mid,tt,1665.34,ohm,layout\n")
    assert compare.signoff_figure(path, "channel_ron_mid", "tt") == (1665.34, "ohm", "layout")


@pytest.mark.parametrize("text, expected", [
    (HEADER + "channel_ron_mid,ss_hot,2908.77,ohm,layout\n", "no row channel_ron_mid at tt"),
    (HEADER + "channel_ron,tt,1665.34,ohm,layout\n", "no row channel_ron_mid at tt"),
    (HEADER + "channel_ron_mid,tt,16x5.34,ohm,layout\n", "'16x5.34' is not a number"),
    (HEADER + "channel_ron_mid,tt,,ohm,layout\n", "'' is not a number"),
    (HEADER + "channel_ron_mid,tt\n", "None is not a number"),
    (HEADER + "channel_ron_mid,tt,nan,ohm,layout\n", "'nan' is not a finite number"),
    (HEADER + "channel_ron_mid,tt,1,ohm,layout\nchannel_ron_mid,tt,2,ohm,layout\n", "appears 2 times"),
    ("row,where,unit,netlist\nchannel_ron_mid,tt,ohm,layout\n", "no column value"),
    ("", "no column row, where, value, unit, netlist"),
])
def test_figure_fails(tmp_path, text, expected):
    with pytest.raises(compare.CompareError, match=expected):
        compare.signoff_figure(values(tmp_path, text), "channel_ron_mid", "tt")


def test_figure_file_missing(tmp_path):
    with pytest.raises(compare.CompareError, match="no such file"):
        compare.signoff_figure(tmp_path / "values.csv", "channel_ron_mid", "tt")


def test_printed_read():
    figures = compare.printed_figures(LOG, ["channel_ron_ohm", "leakage_high_na"])
    assert figures == {"channel_ron_ohm": 1623.05, "leakage_high_na": -0.0152298}


@pytest.mark.parametrize("log, expected", [
    (LOG.replace("channel_ron_ohm = 1623.05", "channel_ron_ohm = $&channel_ron"), "'\\$&channel_ron' is not a number"),
    (LOG.replace("1623.05", ""), "'' is not a number"),
    (LOG.replace("leakage_high_na", "leakage_low_na"), "not printed: leakage_high_na"),
    (LOG + "channel_ron_ohm = 1623.05\n", "channel_ron_ohm is printed twice"),
    ("", "not printed: channel_ron_ohm, leakage_high_na"),
])
def test_printed_fails(log, expected):
    with pytest.raises(compare.CompareError, match=expected):
        compare.printed_figures(log, ["channel_ron_ohm", "leakage_high_na"])


@pytest.mark.parametrize("currents, expected", [
    ([-0.0152, -0.0109], 0.0152),
    ([-0.0109, -0.0152], 0.0152),
    ([0.0109, -0.0152], 0.0152),
    ([-0.0152, 0.0109], 0.0152),
    ([0.0152, -0.0109], 0.0152),
    ([-0.0109, 0.0152], 0.0152),
])
def test_largest_magnitude_either_order(currents, expected):
    assert compare.largest_magnitude(currents) == expected


def test_largest_magnitude_empty():
    with pytest.raises(compare.CompareError):
        compare.largest_magnitude([])
