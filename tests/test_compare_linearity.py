import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import compare_linearity  # noqa: E402


def rows(dnl_bump=None, inl_bump=None):
    found = []
    for code in range(128):
        dnl = 0.1 if code % 8 == 0 else -0.01
        inl = 0.5 * (code % 16) / 16
        if dnl_bump and code == dnl_bump[0]:
            dnl += dnl_bump[1]
        if inl_bump and code == inl_bump[0]:
            inl += inl_bump[1]
        found.append((code, dnl, inl))
    return found


def test_compare_finds_the_largest_difference_of_each_sign_and_code():
    _, worst = compare_linearity.compare(rows(), rows(dnl_bump=(17, -0.08), inl_bump=(40, 0.06)))
    assert worst["dnl"] == pytest.approx((-0.08, 17)) and worst["inl"] == pytest.approx((0.06, 40))
    # the same differences with the tables swapped change sign only
    _, worst = compare_linearity.compare(rows(dnl_bump=(17, -0.08), inl_bump=(40, 0.06)), rows())
    assert worst["dnl"] == pytest.approx((0.08, 17)) and worst["inl"] == pytest.approx((-0.06, 40))
    # two unequal differences, the larger found in both orders
    _, worst = compare_linearity.compare(rows(dnl_bump=(3, 0.02)), rows(dnl_bump=(90, 0.05)))
    assert worst["dnl"] == pytest.approx((0.05, 90))
    _, worst = compare_linearity.compare(rows(dnl_bump=(90, 0.05)), rows(dnl_bump=(3, 0.02)))
    assert worst["dnl"] == pytest.approx((-0.05, 90))


def test_compare_refuses_a_missing_or_repeated_code():
    with pytest.raises(ValueError, match="one table only"):
        compare_linearity.compare(rows(), rows()[:-1])
    with pytest.raises(ValueError, match="repeats"):
        compare_linearity.compare(rows() + [(5, 0.0, 0.0)], rows())
    with pytest.raises(ValueError, match="finite"):
        compare_linearity.compare(rows(), [(code, float("nan") if code == 7 else dnl, inl)
                                           for code, dnl, inl in rows()])


def test_main_reports_agreement_and_fails_on_a_missing_seed(tmp_path, capsys):
    def write(name, found, seed="one"):
        path = tmp_path / name
        path.write_text("seed code dnl_lsb inl_lsb\n" + "".join(f"{seed} {c} {d:.5f} {i:.5f}\n" for c, d, i in found))
        return str(path)
    walk, composed = write("walk.txt", rows()), write("composed.txt", rows(inl_bump=(64, 0.15)))
    assert compare_linearity.main(["--reference", walk, "--composed", composed]) == 0
    assert "beyond" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        compare_linearity.main(["--reference", walk, "--composed", write("other.txt", rows(), seed="two")])
