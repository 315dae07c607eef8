"""The stepped VCM points of loop and tailloop against separate runs at each VCM."""

from pathlib import Path

import pytest

from haytail import stepped

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stepped"
VCMS = stepped.points(ROOT / "signoff" / "haytail_ota.toml")


@pytest.mark.parametrize("bench", sorted(stepped.FIGURES))
def test_stepped_points_equal_separate_runs(bench):
    # make stepped-case wrote these from one stepped run and 13 separate runs at tt_27
    rows = stepped.read_case(CASES / f"{bench}_tt_27.csv", bench, VCMS)
    misses, largest = stepped.judge(rows)
    print(f"{bench}: {len(rows)} values, largest differences {largest}")
    assert not misses


def stepped_log(bench, vcms, loops=None):
    """A run's log as the bench prints it: the row's figures, then each point."""
    spec = stepped.FIGURES[bench]
    loops = loops or spec["loops"]
    lines = [f"{name} = 6.0e+01" for name in spec["separate"] for _ in spec["loops"]]
    for vcm in vcms:
        lines.append(f"vcm_point = {vcm}")
        lines += [f"{name} = 6.1e+01" for name in spec["stepped"] for _ in loops]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("bench", sorted(stepped.FIGURES))
def test_every_point_read_in_order(bench):
    figures = stepped.stepped_figures(stepped_log(bench, VCMS), bench, VCMS)
    assert list(figures) == VCMS
    print(f"{bench}: {len(figures)} points in order")


@pytest.mark.parametrize("edit, says", [
    (lambda vcms: vcms[:5] + vcms[6:], "prints vcm_point 12 times, not 13"),
    (lambda vcms: vcms[:1] + vcms, "prints vcm_point 14 times, not 13"),
    (lambda vcms: [vcms[1], vcms[0]] + vcms[2:], "steps vcm_point through"),
    (lambda vcms: [], "prints vcm_point 0 times"),
])
def test_missing_repeated_or_swapped_point_fails(edit, says):
    text = stepped_log("loop", edit(list(VCMS)))
    with pytest.raises(stepped.SteppedError, match=says) as error:
        stepped.stepped_figures(text, "loop", VCMS)
    print(f"refused: {error.value}")


def test_point_with_one_loop_missing_fails():
    text = stepped_log("tailloop", VCMS, loops=("n",))
    with pytest.raises(stepped.SteppedError, match=r"prints pm_vcm 13 times, not 26 \(2 at each"):
        stepped.stepped_figures(text, "tailloop", VCMS)


def test_garbled_value_fails():
    text = stepped_log("loop", VCMS).replace("vcm_point = 0.7", "vcm_point = 0.7x")
    with pytest.raises(stepped.SteppedError, match="is not a number"):
        stepped.stepped_figures(text, "loop", VCMS)


@pytest.mark.parametrize("figure, tolerance", sorted(stepped.TOLERANCE.items()))
def test_difference_just_past_the_tolerance_misses(figure, tolerance):
    inside = ["loop", "tt_27", "0.9", figure, "", "60.0", repr(60.0 + tolerance * 0.99)]
    outside = ["loop", "tt_27", "0.9", figure, "", "60.0", repr(60.0 + tolerance * 1.01)]
    below = ["loop", "tt_27", "0.9", figure, "", repr(60.0 + tolerance * 1.01), "60.0"]
    misses, largest = stepped.judge([inside, outside, below])
    print(f"{figure}: largest {largest[figure]:.4g}, misses {len(misses)}")
    assert misses == [outside, below]


def test_case_missing_a_point_fails(tmp_path):
    text = (CASES / "loop_tt_27.csv").read_text().splitlines()
    path = tmp_path / "case.csv"
    path.write_text("\n".join(line for line in text if ",0.75," not in line) + "\n")
    with pytest.raises(stepped.SteppedError, match="every VCM"):
        stepped.read_case(path, "loop", VCMS)


def test_case_garbled_fails(tmp_path):
    path = tmp_path / "case.csv"
    path.write_text("vcm,value\n0.6,1\n")
    with pytest.raises(stepped.SteppedError, match="does not begin with"):
        stepped.read_case(path, "loop", VCMS)
