import itertools

import pytest

from sulvo import library


def outputs(spec, bits):
    return spec.outputs_for(dict(zip(spec.inputs, bits)))


@pytest.mark.parametrize("name", ["CMPR42_1", "CMPR42_2"])
def test_four_two_identity_over_all_vectors(name):
    spec = library.cell(name)
    assert spec.inputs == ["X1", "X2", "X3", "X4", "CIN"] and spec.outputs == ["SUM", "CARRY", "COUT"]
    for bits in itertools.product((False, True), repeat=5):
        found = outputs(spec, bits)
        assert sum(bits) == found["SUM"] + 2 * (found["CARRY"] + found["COUT"]), bits


@pytest.mark.parametrize("name", ["CMPR42_1", "CMPR42_2"])
def test_cout_never_depends_on_cin(name):
    spec = library.cell(name)
    for bits in itertools.product((False, True), repeat=4):
        assert outputs(spec, bits + (False,))["COUT"] == outputs(spec, bits + (True,))["COUT"], bits


def test_a_wrong_function_breaks_the_identity():
    # CARRY with its data inputs exchanged, as a fault in the library entry would give
    spec = library.cell("CMPR42_1")
    wrong = library.parse("((X1^X2^X3^X4)&X4)|(!(X1^X2^X3^X4)&CIN)")
    misses = 0
    for bits in itertools.product((False, True), repeat=5):
        found = outputs(spec, bits)
        found["CARRY"] = wrong.evaluate(dict(zip(spec.inputs, bits)))
        misses += sum(bits) != found["SUM"] + 2 * (found["CARRY"] + found["COUT"])
    assert misses > 0


def test_cout_of_the_swapped_fault_depends_on_cin():
    # the planted fault cmpr42_x1_cin exchanges X1 and CIN; its COUT reads CIN
    spec = library.cell("CMPR42_1")
    swapped = [False] * 2
    for bits in itertools.product((False, True), repeat=4):
        values = [outputs(spec, (cin,) + bits[1:4] + (bits[0],))["COUT"] for cin in (False, True)]
        swapped[values[0] != values[1]] = True
    assert swapped[True]
