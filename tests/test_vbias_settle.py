import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
DECK = os.path.join(ROOT, "benches", "vbias_settle_tb.spice")
SEQUENCER = os.path.join(ROOT, "rtl", "sopquint_sequencer.sv")
PICOSECONDS = {"f": 1e-3, "p": 1.0, "n": 1e3, "u": 1e6, "m": 1e9}


def deck_params(text):
    """The deck's .param values in picoseconds, each expression evaluated over the ones before it."""
    values = {}
    for line in text.splitlines():
        if not line.startswith(".param"):
            continue
        for name, expression in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line[len(".param"):]):
            expression = expression.strip("{}")
            expression = re.sub(r"\b(\d+(?:\.\d+)?)([fpnum])\b",
                                lambda match: repr(float(match.group(1)) * PICOSECONDS[match.group(2)]),
                                expression)
            if not re.fullmatch(r"[\w.+*/() -]+", expression):
                raise ValueError(f"param {name}: cannot read '{expression}'")
            try:
                values[name] = eval(expression, {"__builtins__": {}}, dict(values))
            except NameError as error:
                raise ValueError(f"param {name}: {error}") from error
    return values


def sequencer_cycles(text):
    found = dict(re.findall(r"localparam int (\w+_CYCLES) = (\d+);", text))
    return {name: int(value) for name, value in found.items()}


def test_params_of_a_known_deck():
    values = deck_params(".param ramp=100n period=10n\n.param start={ramp+2*period}\n")
    assert values["start"] == pytest.approx(120000.0, abs=0)


def test_a_param_before_its_terms_fails():
    with pytest.raises(ValueError):
        deck_params(".param start={ramp+2*period}\n.param ramp=100n period=10n\n")


def test_a_garbled_param_fails():
    with pytest.raises(ValueError):
        deck_params(".param ramp=100n period=10n\n.param start={ramp+2*period;}\n")


def test_deck_follows_the_sequencer():
    values = deck_params(open(DECK).read())
    cycles = sequencer_cycles(open(SEQUENCER).read())
    period = values["period"]
    assert period == pytest.approx(10000.0, abs=0)
    assert values["ramp"] == pytest.approx(100000.0, abs=0)
    assert values["release"] - values["ramp"] == pytest.approx(2 * period, abs=0)
    assert values["vco_on"] - values["bias_on"] == pytest.approx(cycles["BIAS_CYCLES"] * period, abs=0)
    assert values["window"] - values["vco_on"] == pytest.approx(cycles["SETTLE_CYCLES"] * period, abs=0)
