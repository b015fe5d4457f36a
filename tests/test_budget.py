import os
import sys

import pytest

from sulvo import ROOT, characterise

sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402

CORNERS = characterise.corners()
GRIDS = [("every cell", characterise.Grid((0.0186, 2.5074), (0.001, 0.3)))]


def parts(compressor_slow):
    # eight small cells at 50 core-s a corner and two compressors at 500 and compressor_slow
    found = [budget.Part("unit tests", "pytest", 60, 100)]
    found += [budget.Part(f"MAJ3_1 {corner.name}", "sulvo", 30, 50) for corner in CORNERS]
    found += [budget.Part("CMPR42_1 typ_1p20V_27C", "sulvo", 300, 500),
              budget.Part("CMPR42_1 slow_1p08V_125C", "sulvo", 300, compressor_slow)]
    return found


def test_budget_just_held():
    # 8 x 100 + 2 x 1100 = 3000 core-seconds, 25 minutes on two cores
    text, holds = budget.report(parts(600), ["MAJ3_1", "CMPR42_1"], CORNERS, GRIDS, 2)
    assert holds
    assert "Projected: 3000 core-seconds, 25.0 minutes" in text


def test_report_names_the_cpus():
    # the run's own CPUs, which need not be the 0,1 of make bench
    text, _ = budget.report(parts(600), ["MAJ3_1", "CMPR42_1"], CORNERS, GRIDS, 2)
    own = ",".join(str(cpu) for cpu in sorted(os.sched_getaffinity(0)))
    assert f"Made by `benches/budget.py` on CPUs {own} (" in text


def test_budget_just_missed():
    text, holds = budget.report(parts(601), ["MAJ3_1", "CMPR42_1"], CORNERS, GRIDS, 2)
    assert not holds
    assert "does not hold" in text


@pytest.mark.parametrize("cells", [["XX2_1", "MAJ3_1", "CMPR42_1"], ["CMPR42_1", "MAJ3_1", "XX2_1"]])
def test_slowest_small_cell_projected(cells):
    # XX2_1 at 100 core-s a corner stands for the eight small cells, whichever comes first
    found = parts(600) + [budget.Part(f"XX2_1 {corner.name}", "sulvo", 60, 100) for corner in CORNERS]
    text, holds = budget.report(found, cells, CORNERS, GRIDS, 2)
    assert "Projected: 3800 core-seconds, 31.7 minutes" in text
    assert not holds


def test_missing_run_fails():
    with pytest.raises(SystemExit, match="CMPR42_1 slow_1p08V_125C"):
        budget.report(parts(600)[:-1], ["MAJ3_1", "CMPR42_1"], CORNERS, GRIDS, 2)


@pytest.mark.parametrize("cells", [["MAJ3_1"], ["CMPR42_1"]])
def test_a_projection_without_a_small_cell_or_a_compressor_fails(cells):
    with pytest.raises(SystemExit, match="needs a cell of up to 3 inputs and one of more"):
        budget.report(parts(600), cells, CORNERS, GRIDS, 2)


# cell build figures

def test_lower_bound_by_hand():
    # MAJ3_1: five mirror gates and the inverter, 6 x 0.51 um = 3.06 um, 6.4 sites of 0.48 um
    assert budget.lower_bound(ROOT / "cells" / "MAJ3_1.spice", "MAJ3_1") == (6, 7)


def test_lower_bound_counts_folded_fingers(tmp_path):
    folded = ROOT / "tests" / "cases" / "placement_inv_folded.spice"
    library = tmp_path / "library.toml"
    library.write_text('[placement_inv_folded]\ndescription = "folded inverter"\ninputs = ["A"]\noutputs = ["Y"]\n'
                       'function = { Y = "!A" }\n')
    # two fingers in each row, 1.02 um, 2.1 sites
    assert budget.lower_bound(folded, "placement_inv_folded", library) == (2, 3)


@pytest.mark.parametrize("wall, sites, misses", [
    (60, 13, 0), (60.5, 13, 1), (60, 14, 1), (61, 14, 2),
])
def test_scaling_limits(wall, sites, misses):
    # a lower bound of 10 sites allows 13
    build = budget.Build("SCALE28", wall, wall, sites, 20, 10)
    assert build.limits() == (60, 13)
    assert len([miss for miss in build.misses() if "b7abf50" not in miss]) == misses


@pytest.mark.parametrize("wall, sites, misses", [(60, 13, 0), (60.5, 13, 1), (60, 14, 1)])
def test_pass_limits(wall, sites, misses):
    build = budget.Build("PASS18", wall, wall, sites, 10, 10)
    assert build.limits() == (60, 13)
    assert len(build.misses()) == misses


def test_large_pass_limits():
    assert budget.Build("PASS58", 240, 240, 40, 30, 31).misses() == []
    assert budget.Build("PASS58", 240.5, 240, 40, 30, 31).misses() == ["PASS58 took 240 s, more than 240"]
    assert budget.Build("PASS58", 240, 240, 41, 30, 31).misses() == ["PASS58 is 41 sites wide, more than 40"]


def test_no_wider_than_before_the_compiled_router():
    # a lower bound of 11 sites allows 14; PASS20 was 20 sites wide at f58f97d
    assert budget.Build("PASS20", 30, 30, 20, 10, 11).misses() == ["PASS20 is 20 sites wide, more than 14"]
    assert budget.Build("PASS20", 30, 30, 21, 10, 11).misses() == [
        "PASS20 is 21 sites wide, more than 14", "PASS20 is 21 sites wide, wider than 20 at f58f97d"]


def test_xx2_limits():
    assert budget.Build("XX2_1", 30, 30, 13, 9, 10).misses() == []
    assert budget.Build("XX2_1", 30.5, 30, 13, 9, 10).misses() == ["XX2_1 took 30 s, more than 30"]


@pytest.mark.parametrize("wall, sites, misses", [(10.4, 11, 0), (10.6, 11, 1), (10, 12, 1), (11, 12, 2)])
def test_static_cases_against_earlier_run(wall, sites, misses):
    # SCALE14 took 10 s at 11 sites at b7abf50; its own limits are 60 s and 10 sites (lower bound 8)
    build = budget.Build("SCALE14", wall, wall, sites, 14, 8)
    found = [miss for miss in build.misses() if "b7abf50" in miss]
    assert len(found) == misses


@pytest.mark.parametrize("wall, sites, misses", [(10, 8, 0), (10.5, 8, 1), (10, 9, 1)])
def test_maj3_limits(wall, sites, misses):
    assert len(budget.Build("MAJ3_1", wall, wall, sites, 6, 7).misses()) == misses


def test_build_report_lists_misses():
    builds = [budget.Build("MAJ3_1", 9, 9, 8, 6, 7), budget.Build("SCALE56", 75, 140, 40, 34, 37)]
    lines, misses = budget.build_report(builds)
    assert misses == ["SCALE56 took 75 s, more than 60"]
    assert "| SCALE56 | 75 | 140 | 40 | 34 | 37 | 60, 48 |" in lines


@pytest.mark.parametrize("text, message", [
    ("MACRO X\n  CLASS CORE ;\nEND X\n", "no SIZE"),
    ("MACRO X\n  SIZE 3.5 BY 3.78 ;\nEND X\n", "not whole sites"),
])
def test_lef_sites_refused(tmp_path, text, message):
    path = tmp_path / "X.lef"
    path.write_text(text)
    with pytest.raises(SystemExit, match=message):
        budget.lef_sites(path)


def test_lef_sites():
    assert budget.lef_sites(ROOT / "lef" / "MAJ3_1.lef") == 8


def test_library_cells():
    # the cells of the library file that have a netlist, in file order
    cells = budget.library_cells()
    assert cells[:3] == ["XX2_1", "MUX2T_1", "MAJ3_1"]
    assert all((ROOT / "cells" / f"{name}.spice").is_file() for name in cells)


def test_failed_build_is_a_miss():
    lines, misses = budget.build_report([budget.Build("SCALE56", 900, 1700, 0, 28, 30)])
    assert misses == ["SCALE56 did not build in 900 s"]
    assert "| SCALE56 | 900 | 1700 | not built | 28 | 30 | 60, 39 |" in lines


def test_profile_report():
    printed = ("profile PASS58 placement 0 level 1: 9.0 s without the profiler, 12.0 s with it; routed\n"
               "profile | <method 'search'> | 100 | 4.0 | 33 % | 4.0 |\n")
    lines = budget.profile_report(printed)
    assert "| <method 'search'> | 100 | 4.0 | 33 % | 4.0 |" in lines
    assert any("9.0 s without the profiler" in line for line in lines)


@pytest.mark.parametrize("printed", ["", "profile | a | 1 | 1.0 | 1 % | 1.0 |\n",
                                     "profile PASS58 placement 0 level 1: 9.0 s without the profiler\n"])
def test_profile_report_refuses_a_missing_part(printed):
    with pytest.raises(SystemExit, match="profile"):
        budget.profile_report(printed)


def test_time_step_section_takes_the_driven_bench_lines():
    line = "accuracy XX2_1 slow_1p08V_125C: 0.858 ps at most over 80 figures against a 2 ps ceiling"
    text, _ = budget.report(parts(600), ["MAJ3_1", "CMPR42_1"], CORNERS, GRIDS, 2, ["accuracy MAJ3_1 A typ: 1.0 ps"],
                            driven_lines=[line])
    section = text.split("## Time step\n", 1)[1]
    assert section.count("## ") == 0 and f"- {line}" in section
    alone, _ = budget.report(parts(600), ["MAJ3_1", "CMPR42_1"], CORNERS, GRIDS, 2, driven_lines=[line])
    assert alone.count("## Time step") == 1 and f"- {line}" in alone
