import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("guard_decoder", ROOT / "studies" / "guard_decoder.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_guard_variant_puts_kt_guard_on_guard_in_place_of_the_source(study):
    lines = study.deck("guard", None).splitlines()
    assert not any(line.startswith(("bguard_out", "cguard_out")) for line in lines)
    assert "xguard out guard_out ibias_guard vdd vss kt_guard" in lines
    assert "ibias_guard vdd ibias_guard 1u" in lines
    assert sum(line.split()[-1:] == ["kt_mux8"] and "guard_out" in line.split() for line in lines) == 1
    # the bench's spread changes and readings stay
    assert f"tran 10n {study.END:g}" in lines
    assert 'echo "fwd_max_v = $&forward"' in lines and 'echo "order_off = $&order_off"' in lines
    assert sum(line.startswith("meas tran charge") for line in lines) == 3


def test_source_variant_keeps_the_slewed_source_at_its_slew(study):
    lines = study.deck("source", 0.5e6).splitlines()
    assert "bguard_out 0 guard_out i = 1p * 500000 * tanh((v(out) - v(guard_out)) / 10m)" in lines
    assert not any("kt_guard" in line for line in lines)


def test_junction_classes_follow_the_bench(study):
    lines = study.deck("guard", None).splitlines()
    junctions = [line for line in lines if line.startswith("let junction")]
    assert len(junctions) == len(study.JUNCTION_CLASSES)
    assert junctions[0] == "let junction0 = vecmax(v(out) - v(guard_out))"
    assert junctions[4 + 4 * 7] == "let junction32 = vecmax(v(xmux.x7.mid) - v(guard_out))"


@pytest.mark.parametrize("first, second", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_by_class_takes_the_largest_in_either_order(study, first, second):
    values = {f"junction{index}": -0.5 for index in range(len(study.JUNCTION_CLASSES))}
    # two junctions of the same class, TG b's and TG s's mid node against GUARD in channels 0 and 1
    values["junction4"], values["junction8"] = first, second
    worst = study.worst_by_class(values)
    assert worst["mid_guard"] == 0.7 and worst["out_guard"] == -0.5


def test_worst_by_class_fails_on_a_missing_junction(study):
    values = {f"junction{index}": 0.1 for index in range(len(study.JUNCTION_CLASSES) - 1)}
    with pytest.raises(KeyError):
        study.worst_by_class(values)


def log_folder(study, tmp_path, monkeypatch, text):
    monkeypatch.setattr(study, "WORK", tmp_path)
    folder = tmp_path / "guard" / "tt" / "spec" / "guard_decoder" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_read_takes_every_figure_of_the_run_log(study, tmp_path, monkeypatch):
    log_folder(study, tmp_path, monkeypatch, "fwd_max_v = 0.917184\norder_on = 1\nlag2 = 15.3734\n"
                                              "guard_settled2 = 28.6074\nnoise\n")
    assert study.read("guard", "tt") == {"fwd_max_v": 0.917184, "order_on": 1.0, "lag2": 15.3734,
                                         "guard_settled2": 28.6074}


@pytest.mark.parametrize("text", ["order_on = 1\nlag2 = 1\nguard_settled2 = 2\n", "fwd_max_v = 0.9\n", ""])
def test_read_fails_on_a_missing_figure(study, tmp_path, monkeypatch, text):
    log_folder(study, tmp_path, monkeypatch, text)
    with pytest.raises(RuntimeError):
        study.read("guard", "tt")


def test_read_fails_without_a_run(study, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "WORK", tmp_path)
    with pytest.raises(RuntimeError):
        study.read("guard", "tt")
