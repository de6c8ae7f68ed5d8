import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kirtile import netlist, planner
from kirtile import spec as specification

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPICE = ROOT / "build" / "obs8" / "spice"

# ports deliberately not in the planner's order
LIBRARY = {"kt_channel": ".subckt kt_channel VSS VDD CWN CW CSN CS CBN CB CAN CA GUARD OUT IN\n"
                         "r0 IN OUT 1k\n"
                         ".ends kt_channel\n",
           "kt_rails": ".subckt kt_rails VSS VDD IBIAS VGL VGH GUARD\n"
                       "r0 VGH VGL 1k\n"
                       ".ends kt_rails\n",
           "kt_slice": ".subckt kt_slice VSS VDD CA CAN CB CBN CS CSN CW CWN VGL VGH NB EN B3 B2 B1 B0\n"
                       "r0 B0 CA 1k\n"
                       ".ends kt_slice\n",
           "kt_addr": ".subckt kt_addr VSS VDD A3N A3 A2N A2 A1N A1 A0N A0\n"
                      "r0 A0 A0N 1k\n"
                      ".ends kt_addr\n"}


def placement(tmp_path, channels=None):
    cells = tmp_path / "cells"
    cells.mkdir(exist_ok=True)
    for name in ("kt_channel", "kt_rails", "kt_slice", "kt_addr"):
        shutil.copy(CASES / "planner" / f"{name}.json", cells)
    return planner.plan(specification.load(CASES / "mux2.yaml"), cells, channels)


def x_lines(text):
    return [line for line in text.splitlines() if line[:1].lower() == "x"]


def run_netlist(*args):
    command = [sys.executable, "-m", "kirtile.netlist", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("order", ["planned", "reversed"])
def test_one_x_line_per_instance_in_port_order(tmp_path, order):
    layout = placement(tmp_path)
    if order == "reversed":
        for instance in layout["instances"]:
            instance["pins"] = dict(reversed(instance["pins"].items()))

    text = netlist.block(layout, LIBRARY)

    assert x_lines(text) == [
        "x0 VSS VDD CWN0 CW0 CSN0 CS0 CBN0 CB0 CAN0 CA0 GUARD OUT IN0 kt_channel",
        "x1 VSS VDD CWN1 CW1 CSN1 CS1 CBN1 CB1 CAN1 CA1 GUARD OUT IN1 kt_channel",
        "xrails VSS VDD IBIAS VGL VGH GUARD kt_rails",
        "xd0 VSS VDD CA0 CAN0 CB0 CBN0 CS0 CSN0 CW0 CWN0 VGL VGH IBIAS EN EN EN EN A0N kt_slice",
        "xd1 VSS VDD CA1 CAN1 CB1 CBN1 CS1 CSN1 CW1 CWN1 VGL VGH IBIAS EN EN EN EN A0 kt_slice",
        "xaddr VSS VDD A3N EN A2N EN A1N EN A0N A0 kt_addr",
    ]
    assert f".subckt kt_mux2 {' '.join(layout['ports'])}" in text.splitlines()
    assert text.count(".subckt kt_channel ") == 1
    assert text.count(".subckt kt_slice ") == 1


def test_missing_pin_raises(tmp_path):
    layout = placement(tmp_path)
    del layout["instances"][1]["pins"]["CB"]
    with pytest.raises(netlist.NetlistError, match="CB"):
        netlist.block(layout, LIBRARY)


def test_unknown_pin_raises(tmp_path):
    layout = placement(tmp_path)
    layout["instances"][0]["pins"]["BODY"] = "VSS"
    with pytest.raises(netlist.NetlistError, match="BODY"):
        netlist.block(layout, LIBRARY)


def test_unknown_cell_raises(tmp_path):
    layout = placement(tmp_path)
    layout["instances"][1]["cell"] = "kt_channel_wide"
    with pytest.raises(netlist.NetlistError, match="kt_channel_wide"):
        netlist.block(layout, LIBRARY)


def test_cell_without_subcircuit_raises(tmp_path):
    with pytest.raises(netlist.NetlistError, match="kt_channel"):
        netlist.block(placement(tmp_path), {"kt_channel": "* kt_channel, layout only\n"})


def test_tgate_b_takes_its_own_sizes():
    library = netlist.cells(specification.load(CASES / "size_odd.yaml"))

    assert x_lines(library["kt_tgate"]) == [
        "xn A C B VSS sg13_lv_nmos w=3u l=0.2u ng=1",
        "xp A CN B W sg13_lv_pmos w=0.3u l=0.2u ng=1",
    ]
    assert x_lines(library["kt_tgate_b"]) == [
        "xn A C B VSS sg13_lv_nmos w=1.5u l=0.2u ng=1",
        "xp A CN B W sg13_lv_pmos w=0.45u l=0.35u ng=1",
    ]
    assert netlist.port_order(library["kt_channel"], "kt_channel") == [
        "IN", "OUT", "GUARD", "CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN", "VDD", "VSS"]


def test_plain_channel_holds_tg_a_alone():
    library = netlist.cells(specification.load(CASES / "plain.yaml"))

    # kt_tgate_b is still drawn and listed for signoff, but the plain channel does not use it
    assert "kt_tgate_b" in library
    assert "kt_tgate_b" not in library["kt_channel"]
    assert netlist.port_order(library["kt_channel"], "kt_channel") == ["IN", "OUT", "CA", "CAN", "VDD", "VSS"]


def test_no_multiplier_in_written_netlists():
    if not (SPICE / "kt_mux8.spice").exists():
        pytest.fail(f"{SPICE / 'kt_mux8.spice'} is missing; run make first")

    for path in sorted(SPICE.glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            assert not re.search(r"(?<![\w.])m\s*=", line, re.IGNORECASE), f"{path.name}:{number}: {line}"


def test_cli_writes_block(tmp_path):
    source = tmp_path / "placement.json"
    source.write_text(json.dumps(placement(tmp_path)))
    out = tmp_path / "spice"
    result = run_netlist(CASES / "mux2.yaml", "--out", out, "--placement", source)

    assert result.returncode == 0, result.stderr
    text = (out / "kt_mux2.spice").read_text()
    assert x_lines(text)[-6:] == [
        "x0 IN0 OUT GUARD CA0 CAN0 CB0 CBN0 CS0 CSN0 CW0 CWN0 VDD VSS kt_channel",
        "x1 IN1 OUT GUARD CA1 CAN1 CB1 CBN1 CS1 CSN1 CW1 CWN1 VDD VSS kt_channel",
        "xrails GUARD VGH VGL IBIAS VDD VSS kt_rails",
        "xd0 A0N EN EN EN EN IBIAS VGH VGL CA0 CAN0 CB0 CBN0 CS0 CSN0 CW0 CWN0 VDD VSS kt_slice",
        "xd1 A0 EN EN EN EN IBIAS VGH VGL CA1 CAN1 CB1 CBN1 CS1 CSN1 CW1 CWN1 VDD VSS kt_slice",
        "xaddr A0 EN EN EN A0N A1N A2N A3N VDD VSS kt_addr",
    ]
    assert ".subckt kt_mux2 IN0 IN1 OUT GUARD A0 EN VGH VGL IBIAS VDD VSS" in text.splitlines()
    assert text.rstrip().endswith(".ends kt_mux2")


@pytest.mark.parametrize("text", [
    pytest.param('{"name": "kt_mux2", "instances": [', id="truncated"),
    pytest.param("", id="empty"),
    pytest.param("{}", id="no keys"),
    pytest.param('{"name": "kt_mux2", "ports": [], "instances": [{"name": "x0"}]}', id="instance without cell"),
])
def test_cli_refuses_garbled_placement(tmp_path, text):
    source = tmp_path / "placement.json"
    source.write_text(text)
    out = tmp_path / "spice"
    result = run_netlist(CASES / "mux2.yaml", "--out", out, "--placement", source)

    assert result.returncode != 0
    assert result.stderr.startswith("netlist:"), result.stderr
    assert not (out / "kt_mux2.spice").exists()


@pytest.mark.parametrize("text", [
    pytest.param("[]", id="list"),
    pytest.param('{"name": "kt_mux2", "ports": [], "instances": ["x0"]}', id="instance as string"),
])
def test_cli_refuses_placement_of_wrong_shape(tmp_path, text):
    source = tmp_path / "placement.json"
    source.write_text(text)
    result = run_netlist(CASES / "mux2.yaml", "--out", tmp_path / "spice", "--placement", source)

    assert result.returncode != 0
    assert result.stderr.startswith("netlist:"), result.stderr


def devices(text, name):
    body = text.split(f".subckt {name} ", 1)[1].split(f".ends {name}", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line[:1].lower() == "x"]


def test_rails_follow_the_spec():
    spec = specification.load(ROOT / "specs" / "obs8.yaml")
    spec["rails"].update(diode_w_um=1.5, diode_l_um=2.5, ratio=6, decap_pf=1.8)
    library = netlist.cells(spec)
    text = library["kt_rails"]

    assert netlist.port_order(text, "kt_rails") == ["GUARD", "VGH", "VGL", "IBIAS", "VDD", "VSS"]
    diodes = [words for words in devices(text, "kt_rails") if "sg13_lv_pmos" in words]
    assert [words[1:5] for words in diodes] == [["H1", "H1", "VGH", "VGH"], ["GUARD", "GUARD", "H1", "H1"],
                                                ["L1", "L1", "GUARD", "GUARD"], ["VGL", "VGL", "L1", "L1"]]
    assert all("w=1.5u" in words and "l=2.5u" in words for words in diodes)
    caps = [words for words in devices(text, "kt_rails") if "cap_cmim" in words]
    assert [words[1:3] for words in caps] == [["VGH", "VSS"], ["VGL", "VSS"]]
    assert caps[0][-2:] == ["w=30u", "l=40u"]

    # six reference units to one output unit, in both rows
    units = devices(library["kt_mirror_n"], "kt_mirror_n")
    assert sum(words[1:3] == ["IN", "IN"] for words in units) == 12
    assert sum(words[1] == "OUT1" for words in units) == 2 and sum(words[1] == "OUT2" for words in units) == 2
    assert sum(words[1:4] == ["VSS", "VSS", "VSS"] for words in units) == 4


@pytest.mark.parametrize("style, n_ports, p_ports", [
    ("both", ["IN", "OUT1", "OUT2", "VDD", "VSS"], ["IN", "OUT", "VDD", "VSS"]),
    ("ptap", ["IN", "OUT1", "OUT2", "VSS"], ["IN", "OUT", "VDD", "VSS"]),
    ("nwell", ["IN", "OUT1", "OUT2", "VDD", "VSS"], ["IN", "OUT", "VDD"]),
])
def test_mirror_ports_follow_the_ring(style, n_ports, p_ports):
    spec = specification.load(ROOT / "specs" / "obs8.yaml")
    spec["ring"]["style"] = style
    library = netlist.cells(spec)
    assert netlist.port_order(library["kt_mirror_n"], "kt_mirror_n") == n_ports
    assert netlist.port_order(library["kt_mirror_p"], "kt_mirror_p") == p_ports
    xbias, xsource = [words for words in devices(library["kt_rails"], "kt_rails") if words[-1].startswith("kt_mirror")]
    assert xbias[1:-1] == ["IBIAS", "PREF", "VGL"] + n_ports[3:]
    assert xsource[1:-1] == ["PREF", "VGH"] + p_ports[2:]


@pytest.mark.parametrize("count", [8, 16])
def test_block_decodes_every_channel(tmp_path, count):
    library = netlist.cells(specification.load(ROOT / "specs" / "obs8.yaml"))
    text = netlist.block(placement(tmp_path, count), library)
    bits = max(1, (count - 1).bit_length())
    header = next(line for line in text.splitlines() if line.startswith(f".subckt kt_mux{count} "))

    assert header.split()[2:] == ([f"IN{index}" for index in range(count)] + ["OUT", "GUARD"]
                                  + [f"A{bit}" for bit in range(bits)] + ["EN", "VGH", "VGL", "IBIAS", "VDD", "VSS"])
    lines = {line.split()[0]: line.split()[1:] for line in x_lines(text.split(header, 1)[1])}
    assert sorted(lines) == sorted([f"x{index}" for index in range(count)] + [f"xd{index}" for index in range(count)]
                                   + ["xrails", "xaddr"])
    for index in range(count):
        inputs = [(f"A{bit}" if index >> bit & 1 else f"A{bit}N") if bit < bits else "EN" for bit in range(4)]
        controls = [f"{control}{index}" for control in ("CA", "CAN", "CB", "CBN", "CS", "CSN", "CW", "CWN")]
        assert lines[f"xd{index}"] == inputs + ["EN", "IBIAS", "VGH", "VGL"] + controls + ["VDD", "VSS", "kt_slice"]
        assert lines[f"x{index}"] == [f"IN{index}", "OUT", "GUARD"] + controls + ["VDD", "VSS", "kt_channel"]
    address = [f"A{bit}" if bit < bits else "EN" for bit in range(4)] + [f"A{bit}N" for bit in range(4)]
    assert lines["xaddr"] == address + ["VDD", "VSS", "kt_addr"]
    assert text.count(".subckt kt_slice ") == 1 and text.count(".subckt kt_addr ") == 1


def test_plain_block_has_no_slices(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    data = json.loads((CASES / "planner" / "kt_channel.json").read_text())
    gone = {"GUARD", "CB", "CBN", "CS", "CSN", "CW", "CWN"}
    data["pins"] = [pin for pin in data["pins"] if pin["name"] not in gone]
    (cells / "kt_channel.json").write_text(json.dumps(data))
    spec = specification.load(CASES / "plain.yaml")
    text = netlist.block(planner.plan(spec, cells), netlist.cells(spec))

    assert "kt_slice" not in text and "kt_addr" not in text
    header = next(line for line in text.splitlines() if line.startswith(".subckt kt_mux8 "))
    assert header.split()[2:] == (
        [f"IN{index}" for index in range(8)] + ["OUT"]
        + [f"{control}{index}" for index in range(8) for control in ("CA", "CAN")] + ["VDD", "VSS"])
