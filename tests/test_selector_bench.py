import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import selector  # noqa: E402
from measure import MeasureError  # noqa: E402


# the worst over the seeds

def seed_result(dnl, inl, rise, split, settle, steps=256):
    return {"figures": {"dnl": [(code, value) for code, value in enumerate(dnl)],
                        "inl": [(code, value) for code, value in enumerate(inl)]},
            "lock": {"rise_s": rise, "split_s": split}, "settle": {"worst_s": settle, "steps": steps}}


@pytest.mark.parametrize("position", [0, 1, 2])
def test_worst_over_the_seeds_finds_the_worst_in_each_position(position):
    plain = [seed_result([0.1, -0.2], [0.5, -0.4], 1e-12, 0.5e-12, 0.01e-12) for _ in range(3)]
    plain[position] = seed_result([0.45, -0.1], [1.9, -0.3], -6e-12, -2e-12, -0.03e-12, 512)
    plain[(position + 1) % 3] = seed_result([0.2, -0.48], [0.4, -1.7], 5.9e-12, 1.9e-12, 0.029e-12)
    seeds = ["one", "two", "three"]
    found = selector.worst(dict(zip(seeds, plain)))
    assert found["dnl"] == (0.45, -0.48) and found["inl"] == (1.9, -1.7)
    assert found["split_s"] == pytest.approx(2e-12)
    assert found["die"] == (seeds[position], -6e-12)
    assert found["settling_s"] == pytest.approx(-0.03e-12)
    assert found["replay_steps"] == 512


def test_worst_over_the_seeds_leaves_the_nominal_out_of_the_die():
    results = {"nominal": seed_result([0.1, -0.1], [0.2, -0.2], 9e-12, 0.1e-12, 0.0),
               "one": seed_result([0.1, -0.1], [0.2, -0.2], 2e-12, 0.1e-12, 0.0)}
    assert selector.worst(results)["die"] == ("one", 2e-12)
    assert selector.worst({"nominal": results["nominal"]})["die"] is None
    with pytest.raises(MeasureError):
        selector.worst({})
    with pytest.raises(MeasureError):
        selector.worst({"one": seed_result([0.1], [0.2], float("nan"), 0.0, 0.0)})
