import itertools
import os
import re
import subprocess
import sys

import pytest

from sulvo import ROOT, kit_root, library, spice

sys.path.insert(0, str(ROOT / "benches"))
import lowvdd  # noqa: E402
import spec_decks  # noqa: E402

COMMITTED = ROOT / "benches" / "MAJ3_1_lowvdd.sp"
SPEC = library.cell("MAJ3_1")

SOURCE = re.compile(r"^V(\w+) \1 0 PWL\((.*)\)$", re.M)
POINT = re.compile(r"^(\d+(?:\.\d+)?)n?$")
LEVEL = re.compile(r"^\{([01])\*vdd\}$")
SAMPLE = re.compile(r"^\.meas tran v_(\w+)_(\d{3}) find v\((\w+)\) at=(\d+(?:\.\d+)?)n$", re.M)
FLAG = re.compile(r"^\.meas tran bad_(\w+)_(\d{3}) param='v_(\w+)_(\d{3}) ([<>]) (\d+(?:\.\d+)?)\*vdd \? 1 : 0'$", re.M)
FAILURES = re.compile(r"^\.meas tran failures param='(.*)'$", re.M)
MEAS = re.compile(r"^\.meas", re.M)


# reading the deck back

def waveforms(text):
    """Each input's PWL points as (ns, level)."""
    shapes = {}
    for name, body in SOURCE.findall(text):
        words = body.split()
        if len(words) % 2:
            raise ValueError(f"V{name}: odd number of PWL words")
        points = []
        for time, level in zip(words[::2], words[1::2]):
            if not POINT.match(time) or not LEVEL.match(level):
                raise ValueError(f"V{name}: cannot read point {time} {level}")
            points.append((float(POINT.match(time).group(1)), int(LEVEL.match(level).group(1))))
        shapes[name] = points
    return shapes


def level_at(points, time):
    return [level for start, level in points if start <= time][-1]


def problems(text, spec):
    """What is wrong with a low-supply deck for spec; empty when nothing is."""
    found = []
    shapes = waveforms(text)
    if sorted(shapes) != sorted(spec.inputs):
        return [f"sources for {sorted(shapes)}, inputs are {sorted(spec.inputs)}"]
    samples = SAMPLE.findall(text)
    flags = FLAG.findall(text)
    total = FAILURES.findall(text)
    if len(samples) + len(flags) + len(total) != len(MEAS.findall(text)):
        found.append("a .meas line that cannot be read")
    if len(total) != 1:
        return found + [f"{len(total)} failures lines"]

    # vector at every sample, from the sources
    width = len(spec.inputs)
    vectors, expected = {}, {}
    for output, step, port, time in samples:
        step = int(step)
        if port.lower() != output or port not in spec.outputs:
            found.append(f"sample v_{output}_{step:03d} is of v({port})")
            continue
        if float(time) != (step + 1) * lowvdd.PERIOD_NS - lowvdd.SAMPLE_NS:
            found.append(f"sample v_{output}_{step:03d} at {time} ns")
        values = {name: level_at(shapes[name], float(time)) for name in spec.inputs}
        vector = sum(values[name] << (width - 1 - position) for position, name in enumerate(spec.inputs))
        if vectors.setdefault(step, vector) != vector:
            found.append(f"step {step} has two vectors")
        expected[(output, step)] = spec.outputs_for({name: bool(level) for name, level in values.items()})[port]

    steps = sorted(vectors)
    if steps != list(range(len(steps))):
        found.append("steps are not numbered from 0 without gaps")
    walk = [vectors[step] for step in steps]
    pairs = list(zip(walk, walk[1:]))
    wanted = set(itertools.permutations(range(2 ** width), 2))
    if sorted(pairs) != sorted(wanted):
        found.append(f"{len(pairs)} transitions, {len(set(pairs))} distinct, {len(wanted)} wanted")
    for output in spec.outputs:
        missing = [step for step in steps if (output.lower(), step) not in expected]
        if missing:
            found.append(f"no sample of {output} at steps {missing}")

    # each flag against the function
    seen = set()
    for output, step, sampled, sampled_step, sign, threshold in flags:
        name = f"bad_{output}_{step}"
        if (sampled, sampled_step) != (output, step):
            found.append(f"{name} judges v_{sampled}_{sampled_step}")
        key = (output, int(step))
        if key not in expected:
            found.append(f"{name} has no sample")
            continue
        want = ("<", f"{1 - lowvdd.SETTLE:g}") if expected[key] else (">", f"{lowvdd.SETTLE:g}")
        if (sign, threshold) != want:
            found.append(f"{name} is '{sign} {threshold}*vdd', expected {int(expected[key])} needs '{' '.join(want)}*vdd'")
        seen.add(name)
    unflagged = sorted(f"bad_{output}_{step:03d}" for output, step in expected if f"bad_{output}_{step:03d}" not in seen)
    if unflagged:
        found.append(f"samples without a flag: {unflagged}")

    terms = [term.strip() for term in total[0].split("+")]
    if sorted(terms) != sorted(seen) or len(terms) != len(flags):
        found.append(f"failures sums {len(terms)} terms ({len(set(terms))} distinct) over {len(flags)} flags")
    return found


# the committed deck

def test_committed_deck_is_up_to_date():
    assert spec_decks.deck(SPEC) == COMMITTED.read_text()


def test_committed_deck_has_no_problems():
    text = COMMITTED.read_text()
    assert problems(text, SPEC) == []
    assert len(SAMPLE.findall(text)) == 2 ** len(SPEC.inputs) * (2 ** len(SPEC.inputs) - 1) + 1


# the reader must catch a bad deck

def flip_first_high(text):
    return re.sub(r"(bad_x_(\d{3}) param='v_x_\2) < 0\.9\*vdd", r"\1 > 0.1*vdd", text, count=1)


def drop_term(text):
    return text.replace(" + bad_x_017", "", 1)


def repeat_term(text):
    return text.replace(" + bad_x_017", " + bad_x_017 + bad_x_017", 1)


def drop_sample(text):
    return re.sub(r"^\.meas tran v_x_030 .*\n", "", text, count=1, flags=re.M)


def late_sample(text):
    return text.replace("at=999.5n", "at=1000.5n", 1)


def loose_threshold(text):
    return text.replace("> 0.1*vdd", "> 0.2*vdd", 1)


def garble_meas(text):
    return text.replace("find v(X) at=599.5n", "find v(X) at=599.5", 1)


def swap_vectors(text):
    # C's last two changes moved a period later: one transition repeats and one is lost
    return text.replace("5500n {0*vdd} 5500.1n {1*vdd}", "5600n {0*vdd} 5600.1n {1*vdd}", 1)


def drop_source(text):
    return re.sub(r"^VB .*\n", "", text, count=1, flags=re.M)


def garble_source(text):
    return text.replace("700n {0*vdd}", "700n {0*vd}", 1)


def empty(text):
    return ""


@pytest.mark.parametrize("change, problem", [
    (flip_first_high, "bad_x_005 is '> 0.1*vdd', expected 1"),
    (drop_term, "failures sums 56 terms"),
    (repeat_term, "failures sums 58 terms (57 distinct)"),
    (drop_sample, "bad_x_030 has no sample"),
    (late_sample, "sample v_x_009 at 1000.5 ns"),
    (loose_threshold, "bad_x_000 is '> 0.2*vdd', expected 0"),
    (garble_meas, "a .meas line that cannot be read"),
    (swap_vectors, "56 transitions, 55 distinct"),
    (drop_source, "sources for ['A', 'C']"),
    (empty, "sources for []"),
])
def test_bad_deck_is_caught(change, problem):
    text = COMMITTED.read_text()
    bad = change(text)
    assert bad != text
    assert any(found.startswith(problem) for found in problems(bad, SPEC)), problems(bad, SPEC)


def test_garbled_source_is_caught():
    with pytest.raises(ValueError):
        problems(garble_source(COMMITTED.read_text()), SPEC)


# one ngspice process: the deck, then a copy with one planted wrong expectation

def runnable(text, kit):
    """The deck with models, schematic and supply, at tt, 27 C and 1.2 V."""
    title, rest = text.split("\n", 1)
    header = [
        title,
        f".lib {kit / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 27",
        ".param vdd=1.2",
        f".include {ROOT / 'cells' / 'MAJ3_1.spice'}",
    ]
    # We cap the time step at 1 ns instead of the deck's 20 ps to keep the run short. The test only counts
    # the samples that miss their rail, and sign-off's own run of the deck keeps its 20 ps step.
    body = rest.replace(".tran 20p 5700n\n", ".tran 20p 5700n 0 1n\n")
    assert body != rest
    return "\n".join(header) + "\n" + body


def test_deck_on_schematic(tmp_path):
    kit = kit_root()
    text = COMMITTED.read_text()
    planted = flip_first_high(text)
    assert len(problems(planted, SPEC)) == 1

    (tmp_path / ".spiceinit").write_text(spice.spiceinit(kit))
    (tmp_path / "deck.sp").write_text(runnable(text, kit))
    (tmp_path / "planted.sp").write_text(runnable(planted, kit))
    (tmp_path / "both.sp").write_text(
        "* the deck and its planted copy\n.control\nsource deck.sp\nrun\nsource planted.sp\nrun\nquit\n.endc\n.end\n")

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "both.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert len(re.findall(r"^bad_x_\d{3}\s*=", done.stdout, re.M)) == 2 * 57
    failures = [float(value) for value in re.findall(r"^failures\s*=\s*(\S+)", done.stdout, re.M)]
    assert failures == [0, 1]
