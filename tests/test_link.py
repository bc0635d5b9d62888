"""Reader link rewrite"""

import pytest

from incilock.link import BENCH, rewrite


def test_rewrite_sets_coupling_and_tuning():
    text = rewrite(BENCH.read_text(), 0.2, 4.5e-12)
    assert "kcoupling lprimary lcoil 0.20000" in text
    assert "ctune port primary 4.5000p" in text
    assert "(k = 0.20000, ctune = 4.5000 pF)" in text


def test_rewrite_keeps_the_rest():
    original = BENCH.read_text()
    changed = rewrite(original, 0.2, 4.5e-12)
    kept = [line for line in original.splitlines() if not line.startswith(("ctune", "kcoupling", "* (k ="))]
    assert kept == [line for line in changed.splitlines() if not line.startswith(("ctune", "kcoupling", "* (k ="))]


def test_rewrite_refuses_a_bench_without_the_coupling():
    text = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("kcoupling"))
    with pytest.raises(SystemExit):
        rewrite(text, 0.2, 4.5e-12)
