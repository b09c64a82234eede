"""Seeded threshold offsets"""

from pathlib import Path

import numpy as np
import pytest

from sdpll import mismatch

TEXT = (Path(__file__).parent / "cases" / "mismatch_netlist.sp").read_text()


def offsets(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_every_transistor_of_the_named_blocks_gets_an_offset():
    text, counts = mismatch.seeded_netlist(TEXT, ["inv", "mirror"], seed=3)
    assert counts == {"inv": 2, "mirror": 3}
    assert len(offsets(text)) == 5
    assert "Ntop x y 0 0 nmos_rvt l=20n nfin=1" in text.splitlines()
    assert "C1 y vss 1f" in text and "R1 g vss 1k" in text


def test_continuation_lines_are_joined_and_comments_dropped():
    text, _ = mismatch.seeded_netlist(TEXT, ["inv"], seed=3)
    lines = text.splitlines()
    assert any(line.startswith("Nn y a vss vss nmos_slvt l=20n  nfin=2 delvtrand=") for line in lines)
    assert not any(line.startswith("+") for line in lines)
    assert "pull-up" not in text


def test_offsets_follow_the_seed_and_differ_between_seeds():
    first, _ = mismatch.seeded_netlist(TEXT, ["inv", "mirror"], seed=7)
    again, _ = mismatch.seeded_netlist(TEXT, ["inv", "mirror"], seed=7)
    other, _ = mismatch.seeded_netlist(TEXT, ["inv", "mirror"], seed=8)
    assert first == again
    assert offsets(first) != offsets(other)
    assert offsets(first) == pytest.approx(list(np.random.default_rng(7).normal(0, 0.012, 5)), rel=1e-5)


def test_seed_zero_is_nominal():
    text, _ = mismatch.seeded_netlist(TEXT, ["mirror"], seed=0)
    assert offsets(text) == [0.0, 0.0, 0.0]


def test_offsets_have_the_specification_sigma():
    body = "\n".join(f"N{k} d g 0 0 nmos_slvt l=80n nfin=1" for k in range(4000))
    text, _ = mismatch.seeded_netlist(f".subckt big d g\n{body}\n.ends big\n", ["big"], seed=11)
    values = np.array(offsets(text))
    assert values.std() == pytest.approx(0.012, rel=0.05)
    assert abs(values.mean()) < 0.001


def test_missing_block_or_block_without_transistors_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_netlist(TEXT, ["inv", "nokit_block"], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_netlist(".subckt passive a b\nR1 a b 1k\n.ends passive\n", ["passive"], seed=1)


def test_a_line_with_an_offset_already_fails():
    text, _ = mismatch.seeded_netlist(TEXT, ["mirror"], seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_netlist(text, ["mirror"], seed=2)
