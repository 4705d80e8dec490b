from dataclasses import dataclass, field
from pathlib import Path

import jinja2

DECKS = Path(__file__).resolve().parents[1] / "decks"
SETTLE_FIXED = 1e-9
SETTLE_TAUS = 4.6
DRIVE_OHM_UM = 4e3


class DeckError(RuntimeError):
    pass


def environment(folder=DECKS):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def render(template, **context):
    try:
        return environment().get_template(template).render(**context)
    except jinja2.TemplateNotFound as error:
        raise DeckError(f"deck template {error.name} not found in {DECKS}") from None


def cell_template(cell_name):
    name = f"{cell_name}.sp.j2"
    if not (DECKS / name).is_file():
        raise DeckError(f"no deck template decks/{name} for {cell_name}")
    return name


def drive_resistance(cell, output):
    # stacks of two are assumed on the output; 4 kohm um is over twice what the kit's devices show
    worst = 0.0
    for kind in ("nmos", "pmos"):
        widths = [device.w for device in cell.devices
                  if device.kind == kind and output in (device.drain, device.source)]
        if not widths:
            raise DeckError(f"{cell.name}: no {kind} device drives {output}")
        worst = max(worst, DRIVE_OHM_UM * 1e-6 / (min(widths) / 2))
    return worst


def settle_time(cell, load):
    return SETTLE_FIXED + SETTLE_TAUS * load * max(drive_resistance(cell, output) for output in cell.outputs)


@dataclass
class Slot:
    index: int
    pin: str
    edge: str
    measured: bool
    pair: int
    before: dict
    after: dict


@dataclass
class Schedule:
    inputs: list
    slots: list = field(default_factory=list)

    def pwl(self, pin, vdd_expression="vdd"):
        value = self.slots[0].before[pin]
        points = [f"0 {{{value}*{vdd_expression}}}"]
        for slot in self.slots:
            new = slot.after[pin]
            if new != slot.before[pin]:
                points.append(f"{{{slot.index}*slot}} {{{slot.before[pin]}*{vdd_expression}}}")
                points.append(f"{{{slot.index}*slot+ramp}} {{{new}*{vdd_expression}}}")
        return "pwl(" + " ".join(points) + ")"

    @property
    def count(self):
        return len(self.slots)

    def measured(self):
        return [slot for slot in self.slots if slot.measured]


def schedule(inputs, pairs):
    """pairs: list of (pin, side) with side a dict of the other inputs."""
    plan = Schedule(list(inputs))
    state = {pin: 0 for pin in inputs}
    if pairs:
        state.update(pairs[0][1])
        state[pairs[0][0]] = 0
    for number, (pin, side) in enumerate(pairs):
        setup = {**state, **side, pin: 0}
        plan.slots.append(Slot(len(plan.slots), pin, "setup", False, number, dict(state), setup))
        state = setup
        for measured in (False, True):
            for edge, value in (("rise", 1), ("fall", 0)):
                after = {**state, pin: value}
                plan.slots.append(Slot(len(plan.slots), pin, edge, measured, number, dict(state), after))
                state = after
    return plan
