import math
import re

import pytest

import sadel
from sadel.primitives import NATIVE, NFET, PFET

DEVICES = [NFET, PFET, NATIVE]
LAYERS = ["li", "met1", "met2", "met3", "met4"]


def refusal(call, *arguments):
    with pytest.raises(sadel.GeneratorError) as error:
        call(*arguments)
    return str(error.value)


# words missing as whole tokens, so 0.5 is not found in 0.55
def unnamed(message, *words):
    return [word for word in words
            if not re.search(rf"(?<![\w.]){re.escape(word)}(?!\w|\.\d)", message)]


def names_grid(message):
    return bool(re.search(r"\bgrid\b", message) and re.search(r"\b(5 nm|0\.005 um)\b", message))


# transistor sizes

# (w, l) just under a minimum, the parameter, its minimum, and (w, l) at the minimum
MINIMA = [
    ((0.415, 0.5), "w", "0.42", (0.42, 0.5)),
    ((1, 0.495), "l", "0.5", (1, 0.5)),
]


@pytest.mark.parametrize("model", DEVICES)
@pytest.mark.parametrize(("under", "parameter", "minimum", "at"), MINIMA, ids=["w", "l"])
def test_size_minimum(model, under, parameter, minimum, at):
    message = refusal(sadel.mosfet, model, *under, 1)
    assert not unnamed(message, parameter, minimum), message
    assert sadel.mosfet(model, *at, 1).instances


@pytest.mark.parametrize(("model", "too_long", "longest"), [
    (NFET, 20.05, 20),
    (PFET, 20.05, 20),
    (NATIVE, 0.905, 0.9),
])
def test_length_over_maximum(model, too_long, longest):
    message = refusal(sadel.mosfet, model, 1, too_long, 1)
    assert not unnamed(message, "l", "0.5", format(longest, "g")), message
    assert sadel.mosfet(model, 1, longest, 1).instances


@pytest.mark.parametrize(("w", "l", "parameter"), [(0.4225, 1, "w"), (1, 1.0025, "l")])
def test_size_off_grid(w, l, parameter):
    message = refusal(sadel.mosfet, NFET, w, l, 1)
    assert not unnamed(message, parameter), message
    assert names_grid(message), message


def test_unknown_device():
    message = refusal(sadel.mosfet, "nokit", 1, 1, 1)
    assert not unnamed(message, "nokit", *DEVICES), message


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_bad_finger_count(fingers):
    message = refusal(sadel.mosfet, NFET, 1, 1, fingers)
    assert not unnamed(message, "fingers", "1"), message


@pytest.mark.parametrize("value", [None, "2"])
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_size_not_a_number(parameter, value):
    sizes = {"w": 1, "l": 1, parameter: value}
    message = refusal(sadel.mosfet, NFET, sizes["w"], sizes["l"], 1)
    assert not unnamed(message, parameter, "number"), message


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_size_not_finite(value):
    refusal(sadel.mosfet, NFET, value, 1, 1)


# mim capacitor sides

@pytest.mark.parametrize("parameter", ["w", "l"])
@pytest.mark.parametrize("side", [0.995, 30.05])
def test_mim_side_out_of_range(parameter, side):
    sizes = {"w": 10, "l": 10, parameter: side}
    message = refusal(sadel.mim_cap, sizes["w"], sizes["l"])
    assert not unnamed(message, parameter, "1", "30"), message


@pytest.mark.parametrize(("w", "l"), [(1.0, 1.0), (30, 30), (1.0, 30), (30, 1.0)])
def test_mim_side_in_range(w, l):
    assert sadel.mim_cap(w, l).instances


def test_mim_side_off_grid():
    message = refusal(sadel.mim_cap, 1.0025, 10)
    assert not unnamed(message, "w"), message
    assert names_grid(message), message


@pytest.mark.parametrize("value", [None, "2"])
def test_mim_side_not_a_number(value):
    message = refusal(sadel.mim_cap, 10, value)
    assert not unnamed(message, "l", "number"), message


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_mim_side_not_finite(value):
    refusal(sadel.mim_cap, value, 10)


# via stacks

@pytest.mark.parametrize(("bottom", "top"), [("met1", "met5"), ("poly", "met1")])
def test_via_stack_unknown_layer(bottom, top):
    message = refusal(sadel.via_stack, bottom, top)
    assert not unnamed(message, *LAYERS), message


@pytest.mark.parametrize(("bottom", "top"), [("met2", "met1"), ("met4", "li"), ("met1", "met1")])
def test_via_stack_top_not_above_bottom(bottom, top):
    message = refusal(sadel.via_stack, bottom, top)
    assert not unnamed(message, "top", bottom), message


# build entry

def test_command_missing(run_sadel):
    result = run_sadel()
    assert result.returncode != 0
    assert result.stderr.strip()


def test_command_unknown(run_sadel):
    result = run_sadel("nolayout")
    assert result.returncode != 0
    assert result.stderr.strip()


def test_layout_into_a_regular_file(run_sadel, tmp_path):
    blocker = tmp_path / "gds"
    blocker.write_text("not a folder\n")
    result = run_sadel("layout", "--gds", blocker, "--spice", tmp_path / "spice")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert blocker.read_text() == "not a folder\n"
