import math
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from pincouple.pincap import direct
from pincouple.pincap.method import EDGES

TARGET_NS = 0.15
SELF_FF = 1.0
BASE_DELAY_PS = 5.0
DRIVERS = {name: direct.Inverter(name, Path("unused.spice")) for name in ("inv_1", "inv_2", "inv_4", "inv_8", "inv_16")}
SETTING = direct.Setting(Path("unused.lib.spice"), "tt", direct.Levels(1.8, 25.0, {}), "fake")


@dataclass(frozen=True)
class Receiver:
    """The real pin as the fake sees it, a plain capacitance that the lumped copies can match."""
    pin: str
    true_ff: float


@dataclass
class Model:
    """Linear RC stand-in for ngspice. A size n inverter has 1/n of inv_1's figures per fF."""
    edge_ns_per_ff: float = 0.01
    delay_ps_per_ff: float = 8.0
    confirmation_off_ps: float = 0.0
    lumped_wire_scale: float = 1.0
    broken: set = field(default_factory=set)
    calls: list = field(default_factory=list)

    def timing(self, copy: direct.Copy, phase: str) -> direct.Timing:
        size = int(copy.driver.name.split("_")[1])
        load = copy.receiver.true_ff if copy.real else copy.load_ff
        wire = copy.wire_ff * (self.lumped_wire_scale if phase == "driver choice" and not copy.real else 1.0)
        edge_ns = self.edge_ns_per_ff / size * (SELF_FF + wire + load)
        delay_ps = BASE_DELAY_PS + self.delay_ps_per_ff / size * (copy.wire_ff + load)
        if phase == "confirmation" and not copy.real:
            delay_ps += self.confirmation_off_ps
        return direct.Timing(delay_ps=delay_ps, edge_ns=edge_ns)

    def fails(self, group: list, phase: str) -> bool:
        first = group[0]
        step = phase.rstrip("0123456789 ")
        return any(step == name and (first.receiver.pin, first.edge) == (pin, edge) and driver in (None, first.driver.name)
                   for name, pin, edge, driver in self.broken)

    def run_groups(self, setting, groups, step, settle, cache, workers, tally, phase):
        self.calls.append((phase, groups))
        return [direct.ProofError("the pin never crosses 0.9 V after the ramp starts") if self.fails(group, phase)
                else [self.timing(copy, phase) for copy in group] for group in groups]

    def phases(self) -> list[str]:
        return [phase for phase, _ in self.calls]

    def real_edge_ns(self, driver: str, wire_ff: float, true_ff: float) -> float:
        copy = direct.Copy(DRIVERS[driver], wire_ff, Receiver("P", true_ff), "rise")
        return self.timing(copy, "check").edge_ns


@pytest.fixture
def fake(monkeypatch):
    def install(**settings) -> Model:
        model = Model(**settings)
        monkeypatch.setattr(direct, "run_groups", model.run_groups)
        return model
    return install


@pytest.fixture
def written(monkeypatch):
    """Cases and receivers as prove_cell builds them, from {pin: (measured_ff, true_ff)} on both edges."""
    def build(pins: dict, roles=("weak", "strong"), fixed=False):
        summary = {pin: {edge: {"value_ff": measured, "state": {}} for edge in EDGES}
                   for pin, (measured, _) in pins.items()}
        monkeypatch.setattr(direct, "summarize", lambda measurement: {"pins": summary})
        cases = direct.written_cases({}, roles, fixed)
        receivers = {(pin, edge): Receiver(pin, true_ff) for pin, (_, true_ff) in pins.items() for edge in EDGES}
        return cases, receivers
    return build


def find_wires(cases, receivers):
    direct.find_wires(cases, receivers, DRIVERS, SETTING, TARGET_NS, None, 1, {})


def prove_loads(cases, receivers, target_ns=None):
    direct.prove_loads(cases, receivers, DRIVERS, SETTING, target_ns, None, 1, {})


def by_role(cases, pin="P"):
    return {(case.edge, case.role): case for case in cases if case.pin == pin}


# driver choice

# inv_1 gives 0.01 ns/fF over its own 1 fF and the pin, so 13.9 fF puts its bare edge at 0.149 ns
@pytest.mark.parametrize("true_ff, weak, strong", [
    (2.0, "inv_1", "inv_4"),
    (13.9, "inv_1", "inv_4"),
    (14.1, "inv_2", "inv_8"),
    (20.0, "inv_2", "inv_8"),
])
def test_weak_driver_is_the_first_under_the_target(fake, written, true_ff, weak, strong):
    fake()
    cases, receivers = written({"P": (true_ff, true_ff)})
    find_wires(cases, receivers)
    for (edge, role), case in by_role(cases).items():
        assert case.status == "open", case.reason
        assert case.driver == (weak if role == "weak" else strong)


def test_pin_that_no_driver_brings_under_the_target_fails(fake, written):
    # inv_4 puts 81 fF at 0.2025 ns
    fake()
    cases, receivers = written({"A": (2.0, 2.0), "P": (80.0, 80.0)})
    find_wires(cases, receivers)
    for case in by_role(cases).values():
        assert case.status == "failed"
        assert case.driver == "none"
        assert "no listed inverter" in case.reason
    assert all(case.status == "open" for case in by_role(cases, "A").values())


# wire search

# The weak inv_1 needs 15 fF in all for 0.15 ns, so 12 fF beside the pin's 2 fF and its own 1 fF.
# The strong inv_4 needs 60 fF in all.
def test_wire_puts_the_edge_at_the_target(fake, written):
    model = fake()
    cases, receivers = written({"P": (2.0, 2.0)})
    find_wires(cases, receivers)
    for (edge, role), case in by_role(cases).items():
        expected = 12.0 if role == "weak" else 57.0
        assert case.wire_ff == pytest.approx(expected, rel=0.01)
        assert model.real_edge_ns(case.driver, case.wire_ff, 2.0) == pytest.approx(TARGET_NS, rel=0.01)
        assert len(case.wire_search) == 1
    assert model.phases() == ["driver choice", "wire search"]


# The first guess takes its slope from lumped copies, so a lumped wire that loads the driver k times
# as hard as the real one puts the guess at 1/k of the wire needed, and the search must widen.
@pytest.mark.parametrize("scale, widenings", [
    (3.0, [direct.WIRE_WIDER_ABOVE]),
    (8.0, [direct.WIRE_WIDER_ABOVE] * 2),
    (1 / 3, [direct.WIRE_WIDER_BELOW]),
    (1 / 8, [direct.WIRE_WIDER_BELOW] * 2),
])
def test_wire_search_widens(fake, written, scale, widenings):
    model = fake(lumped_wire_scale=scale)
    cases, receivers = written({"P": (2.0, 2.0)})
    find_wires(cases, receivers)
    assert model.phases().count("wire search") == 1 + len(widenings)
    for (edge, role), case in by_role(cases).items():
        needed = 12.0 if role == "weak" else 57.0
        assert case.status == "open", case.reason
        assert case.wire_ff == pytest.approx(needed, rel=0.01)
        lowest = [search["wire_ff"][0] for search in case.wire_search]
        guesses = [needed / scale * math.prod(widenings[:count]) for count in range(len(widenings) + 1)]
        assert lowest == pytest.approx([direct.WIRE_FACTORS[0] * value for value in guesses])


@pytest.mark.parametrize("scale", [20.0, 1 / 30])
def test_wire_out_of_reach_fails(fake, written, scale):
    model = fake(lumped_wire_scale=scale)
    cases, receivers = written({"P": (2.0, 2.0)})
    find_wires(cases, receivers)
    assert model.phases().count("wire search") == 1 + direct.WIRE_WIDENINGS
    for case in by_role(cases).values():
        assert case.status == "failed"
        assert "no wire found" in case.reason
        assert len(case.wire_search) == 1 + direct.WIRE_WIDENINGS


# A pin that loads inv_1 less at a fast edge than its measured value says (13.5 fF real against
# 14.5 fF written) is given inv_1, whose bare edge is 0.145 ns. The lumped line puts the bare edge
# at 0.155 ns, so the first guess must start from the real bare edge to find the 0.5 fF wire.
def test_guess_from_a_lumped_bare_edge_past_the_target(fake, written):
    fake()
    cases, receivers = written({"P": (14.5, 13.5)}, roles=("weak",))
    find_wires(cases, receivers)
    for case in cases:
        assert case.driver == "inv_1"
        assert case.status == "open", case.reason
        assert case.wire_ff == pytest.approx(0.5, rel=0.01)


# a failed group

@pytest.mark.parametrize("phase, driver, failed", [
    ("driver choice", None, {("rise", "weak"), ("rise", "strong")}),
    ("wire search", "inv_4", {("rise", "strong")}),
    ("bracket", "inv_4", {("rise", "strong")}),
    ("confirmation", "inv_1", {("rise", "weak")}),
])
def test_failed_group_fails_its_own_cases(fake, written, phase, driver, failed):
    fake(broken={(phase, "P", "rise", driver)})
    cases, receivers = written({"A": (3.0, 3.0), "P": (2.0, 2.0)})
    find_wires(cases, receivers)
    prove_loads(cases, receivers, TARGET_NS)
    for case in cases:
        if case.pin == "P" and (case.edge, case.role) in failed:
            assert case.status == "failed"
            assert case.reason.startswith(f"{phase}: "), case.reason
        else:
            assert case.status == "proved", case.reason
    assert {case.driver for case in cases if case.status == "failed"} == {driver or "none"}


# bracket and C_eq

def test_fixed_drivers_prove_the_true_value(fake, written):
    model = fake()
    cases, receivers = written({"A": (2.0, 2.1), "B": (3.0, 2.8)}, roles=direct.FIXED_DRIVERS, fixed=True)
    prove_loads(cases, receivers)
    assert model.phases() == ["bracket 0", "confirmation"]
    for case in cases:
        assert case.status == "proved", case.reason
        assert case.brackets_run == 1
        assert case.wire_ff == 0.0
        assert case.ceq_ff == pytest.approx(receivers[case.pin, case.edge].true_ff, rel=1e-9)
    for group in model.calls[0][1]:
        assert group[0].real and not any(copy.real for copy in group[1:])
        assert len(group) == 1 + direct.BRACKET_POINTS


@pytest.mark.parametrize("share, brackets", [(1.45, 2), (0.5, 2), (2.5, 3), (0.2, 3)])
def test_ceq_outside_the_first_bracket_is_found_wider(fake, written, share, brackets):
    model = fake()
    cases, receivers = written({"P": (10.0, 10.0 * share)}, roles=("inv_1",), fixed=True)
    prove_loads(cases, receivers)
    assert model.phases() == [f"bracket {index}" for index in range(brackets)] + ["confirmation"]
    for case in cases:
        assert case.status == "proved", case.reason
        assert case.brackets_run == brackets
        assert case.ceq_ff == pytest.approx(10.0 * share, rel=1e-9)


@pytest.mark.parametrize("share", [4.0, 0.05])
def test_ceq_outside_every_bracket_fails(fake, written, share):
    model = fake()
    cases, receivers = written({"P": (10.0, 10.0 * share)}, roles=("inv_1",), fixed=True)
    prove_loads(cases, receivers)
    assert "confirmation" not in model.phases()
    for case in cases:
        assert case.status == "failed"
        assert "outside every bracket" in case.reason
        assert case.brackets_run == len(direct.BRACKETS)


# Around 10 fF the brackets are 6, 15 and 30 fF wide, so the delay slope sets each span.
@pytest.mark.parametrize("slope, brackets", [
    (1.001 / 6, 1),
    (0.999 / 6, 2),
    (1.001 / 30, 3),
])
def test_narrow_bracket_is_widened(fake, written, slope, brackets):
    fake(delay_ps_per_ff=slope)
    cases, receivers = written({"P": (10.0, 10.0)}, roles=("inv_1",), fixed=True)
    prove_loads(cases, receivers)
    for case in cases:
        assert case.status == "proved", case.reason
        assert case.brackets_run == brackets
        assert case.ceq_ff == pytest.approx(10.0, rel=1e-9)


def test_widest_bracket_under_a_picosecond_fails(fake, written):
    fake(delay_ps_per_ff=0.999 / 30)
    cases, receivers = written({"P": (10.0, 10.0)}, roles=("inv_1",), fixed=True)
    prove_loads(cases, receivers)
    for case in cases:
        assert case.status == "failed"
        assert "span" in case.reason
        assert case.brackets_run == len(direct.BRACKETS)


# pin edge at the target

# inv_1 holds 15 fF at 0.15 ns, so each 0.06 fF of wire beyond 12 fF moves the edge by 0.4%
@pytest.mark.parametrize("wire_ff, proved", [
    (12.18, False), (11.82, False),
    (12.12, True), (11.88, True),
])
def test_real_edge_within_one_percent(fake, written, wire_ff, proved):
    fake()
    cases, receivers = written({"P": (2.0, 2.0)}, roles=("inv_1",), fixed=True)
    for case in cases:
        case.wire_ff = wire_ff
    prove_loads(cases, receivers, TARGET_NS)
    for case in cases:
        if proved:
            assert case.status == "proved", case.reason
        else:
            assert case.status == "failed"
            assert "not within" in case.reason


# confirmation

# inv_1 has 8 ps/fF and C_eq is 10 fF, so the limit is a tenth of 8 ps/fF times 0.5 fF, 0.4 ps
@pytest.mark.parametrize("off_ps, proved", [
    (0.399, True), (-0.399, True),
    (0.401, False), (-0.401, False),
])
def test_confirmation_limit(fake, written, off_ps, proved):
    fake(confirmation_off_ps=off_ps)
    cases, receivers = written({"P": (10.0, 10.0)}, roles=("inv_1",), fixed=True)
    prove_loads(cases, receivers)
    for case in cases:
        assert case.confirm["limit_ps"] == pytest.approx(0.4)
        assert case.confirm["off_ps"] == pytest.approx(off_ps)
        if proved:
            assert case.status == "proved", case.reason
        else:
            assert case.status == "failed"
            assert "past" in case.reason
