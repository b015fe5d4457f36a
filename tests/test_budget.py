import sys

import pytest

from sulvo import ROOT, characterise

sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402

CORNERS = characterise.corners()
GRIDS = [("every cell", characterise.Grid((0.0186, 2.5074), (0.001, 0.3)))]


def parts(standin_slow):
    # eight small cells at 50 core-s a corner and two compressors at 500 and standin_slow
    found = [budget.Part("unit tests", "pytest", 60, 100)]
    found += [budget.Part(f"MAJ3_1 {corner.name}", "sulvo", 30, 50) for corner in CORNERS]
    found += [budget.Part("STANDIN typ_1p20V_27C", "python", 300, 500),
              budget.Part("STANDIN slow_1p08V_125C", "python", 300, standin_slow)]
    return found


def test_budget_just_held():
    # 8 x 100 + 2 x 1100 = 3000 core-seconds, 25 minutes on two cores
    text, holds = budget.report(parts(600), ["MAJ3_1"], CORNERS, GRIDS, 2)
    assert holds
    assert "Projected: 3000 core-seconds, 25.0 minutes" in text


def test_budget_just_missed():
    text, holds = budget.report(parts(601), ["MAJ3_1"], CORNERS, GRIDS, 2)
    assert not holds
    assert "does not hold" in text


def test_missing_run_fails():
    with pytest.raises(SystemExit, match="STANDIN slow_1p08V_125C"):
        budget.report(parts(600)[:-1], ["MAJ3_1"], CORNERS, GRIDS, 2)
