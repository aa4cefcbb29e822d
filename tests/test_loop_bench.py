import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402


def test_even_phase_code():
    # code 18: phase 2 (tap2 true, even tree), step 2, odd tree on phase 3 (tap3)
    assert loop.selects(18) == (1, 1, 2)


def test_odd_phase_code():
    # code 29: phase 3 (tap3, odd tree), step 5, even tree on phase 4 (tap4), 8 - 5 units on odd
    assert loop.selects(29) == (1, 2, 3)


def test_wrap_takes_tap0_true():
    # code 121: phase 15 is tap7 inverted on the odd tree, and phase 0 is tap0 true, never tap0 inverted
    assert loop.selects(121) == (3 | 4, 0, 7)


def test_inverted_half():
    # code 64: phase 8 is tap0 inverted on the even tree, phase 9 tap1 inverted on the odd tree
    assert loop.selects(64) == (0 | 4, 0 | 4, 0)


def test_band_is_thermometer():
    state = loop.levels({"band": 3, "trim": 5, "code": 0})
    assert [state[f"bt{n}"] for n in range(1, 6)] == [True, True, True, False, False]
    assert [state[f"trim{n}"] for n in range(5)] == [True, False, True, False, False]
