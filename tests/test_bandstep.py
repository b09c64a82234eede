"""Band-step bench timing and plan"""

import pytest

import bench_loader

bandstep = bench_loader.load("bandstep")

T_REF = 4e-9


def test_search_timing_from_the_rtl():
    assert bandstep.search_timing() == (64, 256)


def test_timeline_of_full_trials_follows_the_search():
    trials = bandstep.timeline(5, 64, 256, 2e-6)
    assert trials[0]["opens"] == pytest.approx(61 * T_REF)
    for trial in trials:
        assert trial["closes"] - trial["opens"] == pytest.approx(256 * T_REF)
        assert trial["stop"] == pytest.approx(trial["closes"])
    changes = [trial["change"] for trial in trials]
    assert [b - a for a, b in zip(changes, changes[1:])] == pytest.approx([320 * T_REF] * 3 + [321 * T_REF])


def test_timeline_of_cut_trials_drops_the_rest_of_each_window():
    trials = bandstep.timeline(4, 64, 256, 150e-9)
    for trial, following in zip(trials, trials[1:]):
        assert trial["stop"] - trial["opens"] == pytest.approx(150e-9)
        assert following["change"] - trial["stop"] == pytest.approx(3 * T_REF)


def test_plan_follows_the_settled_counts_after_the_known_trials():
    table = {8: 291.0, 4: 230.0, 6: 262.0, 5: 245.0, 2: 210.0, 3: 220.0}
    asked = []

    def settled(band):
        asked.append(band)
        return table[band]

    assert bandstep.plan([], settled, 256) == [8, 4, 6, 5, 6]
    assert asked[:4] == [8, 4, 6, 5]

    # A trial that counts over the target where its band alone does not changes the rest
    assert bandstep.plan([(8, 291.0), (4, 257.0)], settled, 256) == [8, 4, 2, 3, 4]


def test_plan_refuses_a_band_without_a_count():
    with pytest.raises(KeyError):
        bandstep.plan([], {8: 291.0}.__getitem__, 256)


def test_corner_takes_the_passive_spread_unless_given(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    corner = bandstep.corner_with_passives(["--corner", "tt_0v70_25c", "--workdir", str(tmp_path / "a")])
    assert (corner.rscale, corner.cscale) == (1.15, 1.10)
    corner = bandstep.corner_with_passives(["--corner", "ss_0v665_125c", "--rscale", "1.3",
                                            "--workdir", str(tmp_path / "b")])
    assert (corner.rscale, corner.cscale) == (1.3, 1.10)
