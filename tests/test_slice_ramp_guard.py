# Tests of the deck writing of studies/slice_ramp_guard.py: its size changes parsed and refused when garbled,
# every changed table of kirtile.sizing restored after a deck, and the probes present only when asked for
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT))

import slice_ramp_guard as study  # noqa: E402

from kirtile import sizing  # noqa: E402
from kirtile import spec as specification  # noqa: E402


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "obs8.yaml")


def test_changes_are_read_with_and_without_fingers():
    assert study.changes_of("op:22.5/0.45/2,cc:16/16") == {"op": {"w": 22.5, "l": 0.45, "ng": 2}, "cc": {"w": 16.0, "l": 16.0}}
    assert study.changes_of("") == {}


@pytest.mark.parametrize("text", ["op:wide/0.45", "op", "op:1"])
def test_garbled_changes_fail(text):
    with pytest.raises((ValueError, IndexError)):
        study.changes_of(text)


def test_tables_are_restored_after_a_changed_deck(spec):
    guard, pairs, mirrors = ({key: dict(value) for key, value in sizing.GUARD.items()}, dict(sizing.GUARD_PAIRS),
                             dict(sizing.GUARD_MIRRORS))
    text = study.deck(spec, 4, "tt", 1e-5, {"cc": {"w": 16, "l": 16}}, 1e-6, {"kt_guard_pair_ip": "p_hv"}, "drawn", 0.0,
                      {"kt_guard_mirror_n": 3})
    pair = text[text.index(".subckt kt_guard_pair_ip"):]
    assert "sg13_hv_pmos" in pair[:pair.index(".ends")]
    assert "w=16u l=16u" in text[text.index(".subckt kt_guard "):]
    assert sizing.GUARD == guard and sizing.GUARD_PAIRS == pairs and sizing.GUARD_MIRRORS == mirrors


def test_an_unknown_size_fails_and_restores(spec):
    guard, pairs, mirrors = ({key: dict(value) for key, value in sizing.GUARD.items()}, dict(sizing.GUARD_PAIRS),
                             dict(sizing.GUARD_MIRRORS))
    # a known entry, a pair type and a mirror ratio are changed before the unknown entry stops the deck
    with pytest.raises(KeyError):
        study.guard_cells(spec, {"cc": {"w": 16, "l": 16}, "nothing": {"w": 1, "l": 1}}, {"kt_guard_pair_ip": "p_hv"},
                          {"kt_guard_mirror_n": 3})
    assert sizing.GUARD == guard and sizing.GUARD_PAIRS == pairs and sizing.GUARD_MIRRORS == mirrors


def test_probes_appear_only_when_asked(spec):
    plain = study.deck(spec, 4, "tt", 1e-5)
    assert "bvgh" not in plain and "boffset" not in plain and "xrails GUARD VGH VGL IBIAS VDD VSS kt_rails" in plain
    ideal = study.deck(spec, 4, "tt", 1e-5, rails="ideal")
    assert "bvgh VGH 0" in ideal and "xrails GUARD_COPY" in ideal and "xrails GUARD VGH" not in ideal
    shifted = study.deck(spec, 4, "tt", 1e-5, offset=1e-3)
    assert "boffset sensed 0 v = v(out) + 0.001" in shifted and "xguard sensed guard" in shifted


def test_the_chain_length_reaches_the_slices(spec):
    before = dict(sizing.STARVE)
    for series in (4, 8):
        text = study.deck(spec, series, "tt", 1e-5)
        assert f"xcans{series - 1} " in text and f"xcans{series} " not in text
    assert sizing.STARVE == before


def test_step_deck_steps_out_from_its_level(spec):
    assert study.step_levels("ss_hot") == list(study.STEP_LEVELS) + [1.08 / 2]
    text = study.step_deck(spec, "ss_hot", 0.3)
    assert "vout out 0 pwl(0 0.3 20u 0.3 20.01u 0.31)" in text and "ac 1" not in text
    assert text.count("xguard out guard ibias_guard vdd 0 kt_guard") == 1
