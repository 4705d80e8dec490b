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


# holder of a three-state output: closes this long before a late close, opens this long before an early open,
# and ramps between these offsets from the slot start
LATE = "300p"
EARLY = "100p"
RAMP_FROM = "50p"
RAMP_TO = "150p"
SWITCH = "1p"
# the holder sits this share of vdd off the driven level while the disable delay is timed
OFFSET = 0.1


@dataclass(frozen=True)
class Hold:
    """Holder of one output over one slot; levels are shares of vdd."""
    start: float
    end: float
    closes: str = "start"
    opens: str = "end"


@dataclass
class Slot:
    index: int
    pin: str
    edge: str
    measured: bool
    pair: int
    before: dict
    after: dict
    role: str = "event"
    hold: dict = field(default_factory=dict)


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

    def holder(self, output):
        """(level, switch) PWL sources of the holder of output, or None when no slot holds it."""
        if not any(output in slot.hold for slot in self.slots):
            return None
        level = [("0", 0.0)]
        switch = [("0", 0)]
        closed = False
        for slot in self.slots:
            start, end = f"{slot.index}*slot", f"{slot.index + 1}*slot"
            hold = slot.hold.get(output)
            if hold is None:
                if closed:
                    switch += [(start, 1), (f"{start}+{SWITCH}", 0)]
                    closed = False
                continue
            close = start if hold.closes == "start" else f"{end}-{LATE}"
            if level[-1][1] != hold.start:
                # the level steps just before the switch closes, or before the slot where it stays closed
                if close == "0*slot":
                    level = [("0", hold.start)]
                else:
                    level += [(f"{close}-2*{SWITCH}", level[-1][1]), (f"{close}-{SWITCH}", hold.start)]
            if not closed:
                switch += [(close, 0), (f"{close}+{SWITCH}", 1)]
                closed = True
            if hold.end != hold.start:
                level += [(f"{start}+{RAMP_FROM}", hold.start), (f"{start}+{RAMP_TO}", hold.end)]
            if hold.opens == "early":
                switch += [(f"{end}-{EARLY}", 1), (f"{end}-{EARLY}+{SWITCH}", 0)]
                closed = False
        return pwl_text(level, "vdd"), pwl_text(switch, "1")

    @property
    def count(self):
        return len(self.slots)

    def measured(self):
        return [slot for slot in self.slots if slot.measured]


def pwl_text(points, scale):
    """points: (time, share of scale); a time that is a number is written as it is, an expression in braces."""
    def time_text(time):
        try:
            float(time)
        except ValueError:
            return f"{{{time}}}"
        return time
    return "pwl(" + " ".join(f"{time_text(time)} {{{value}*{scale}}}" for time, value in points) + ")"


def three_state_schedule(inputs, events):
    """events: (pin, side, output, level, enabling value of pin) for each enable and disable pair.

    Each pair gets a setup slot that closes the holder just off the driven level, a disable edge that times the
    driver turning off against it, a hold slot that precharges the output to the opposite rail and releases it
    before the enable edge, and then an enable, a disable measured for energy, a second precharge and the
    measured enable."""
    plan = Schedule(list(inputs))
    state = {pin: 0 for pin in inputs}
    if events:
        pin, side, _, _, enabling = events[0]
        state.update(side)
        state[pin] = enabling
    rise_or_fall = {1: "rise", 0: "fall"}
    for number, (pin, side, output, level, enabling) in enumerate(events):
        offset = level - OFFSET if level else OFFSET
        opposite = 1 - level
        enabled = {**state, **side, pin: enabling}
        disabled = {**enabled, pin: 1 - enabling}
        steps = [
            ("setup", "setup", False, state, enabled, Hold(offset, offset, closes="late")),
            (rise_or_fall[1 - enabling], "disable_timing", True, enabled, disabled, Hold(offset, offset)),
            ("hold", "hold", False, disabled, disabled, Hold(offset, opposite, opens="early")),
            (rise_or_fall[enabling], "enable", False, disabled, enabled, None),
            (rise_or_fall[1 - enabling], "disable", True, enabled, disabled, None),
            ("hold", "hold", False, disabled, disabled, Hold(level, opposite, opens="early")),
            (rise_or_fall[enabling], "enable", True, disabled, enabled, None),
        ]
        for edge, role, measured, before, after, hold in steps:
            plan.slots.append(Slot(len(plan.slots), pin, edge, measured, number, dict(before), dict(after), role,
                                   {output: hold} if hold else {}))
        state = enabled
    return plan


def inverted(side):
    return {pin: 1 - value for pin, value in side.items()}


def schedule(inputs, pairs, condition=False):
    """pairs: list of (pin, side) with side a dict of the other inputs.

    condition puts a slot ahead of each setup in which every side input takes the opposite of its side value, so
    that the setup edge drives the stack nodes that the pair's own edges leave floating, whatever the earlier
    pairs of the deck left on them."""
    plan = Schedule(list(inputs))
    state = {pin: 0 for pin in inputs}
    if pairs:
        pin, side = pairs[0]
        state.update(inverted(side) if condition else side)
        state[pin] = 0
    for number, (pin, side) in enumerate(pairs):
        if condition:
            conditioned = {**state, **inverted(side), pin: 0}
            plan.slots.append(Slot(len(plan.slots), pin, "condition", False, number, dict(state), conditioned))
            state = conditioned
        setup = {**state, **side, pin: 0}
        plan.slots.append(Slot(len(plan.slots), pin, "setup", False, number, dict(state), setup))
        state = setup
        for measured in (False, True):
            for edge, value in (("rise", 1), ("fall", 0)):
                after = {**state, pin: value}
                plan.slots.append(Slot(len(plan.slots), pin, edge, measured, number, dict(state), after))
                state = after
    return plan


def concatenate(inputs, plans):
    """One schedule that runs the slots of every plan in turn, with an unmeasured slot between two plans that
    carries the inputs from where one ends to where the next starts. Returns the schedule and, for each plan, a map
    from its slot indexes to the new ones.

    The slot between holds no output, so a holder opens there and takes the next plan's level before it closes
    again; held straight on, its level would step at the end of the last measured slot of the plan before."""
    joined = Schedule(list(inputs))
    maps = []
    for plan in plans:
        if not plan.slots:
            maps.append({})
            continue
        first = plan.slots[0]
        if joined.slots:
            last = joined.slots[-1].after
            changed = [pin for pin in inputs if last[pin] != first.before[pin]] or list(inputs)
            joined.slots.append(Slot(len(joined.slots), changed[0], "setup", False, -1, dict(last),
                                     dict(first.before), "between"))
        mapping = {}
        for slot in plan.slots:
            mapping[slot.index] = len(joined.slots)
            joined.slots.append(Slot(len(joined.slots), slot.pin, slot.edge, slot.measured, slot.pair,
                                     dict(slot.before), dict(slot.after), slot.role, dict(slot.hold)))
        maps.append(mapping)
    return joined, maps
