import itertools
from dataclasses import dataclass, field


class LogicError(RuntimeError):
    pass


def vectors(pins):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def level(voltage, vdd):
    if voltage >= 0.9 * vdd:
        return 1
    if voltage <= 0.1 * vdd:
        return 0
    if 0.4 * vdd <= voltage <= 0.6 * vdd:
        return "Z"
    raise LogicError(f"output at {voltage:.3f} V is neither a rail nor released")


def term(assignment):
    return "&".join(pin if value else f"!{pin}" for pin, value in assignment.items())


@dataclass
class TruthTable:
    inputs: list
    outputs: list
    rows: list = field(default_factory=list)

    def add(self, vector, values):
        self.rows.append((dict(vector), dict(values)))

    def value(self, output, vector):
        for inputs, outputs in self.rows:
            if all(inputs[pin] == vector[pin] for pin in self.inputs):
                return outputs[output]
        raise LogicError(f"no row for {vector}")

    def check(self):
        seen = {tuple(inputs[pin] for pin in self.inputs) for inputs, _ in self.rows}
        if len(seen) != 2 ** len(self.inputs) or len(self.rows) != len(seen):
            raise LogicError("truth table does not hold every input vector exactly once")

    def function(self, output):
        # released rows are don't-cares, as Liberty reads function only where three_state is false
        ones = [inputs for inputs, outputs in self.rows if outputs[output] == 1]
        released = [inputs for inputs, outputs in self.rows if outputs[output] == "Z"]
        return minimal_sum(self.inputs, ones, released)

    def three_state(self, output):
        released = [inputs for inputs, outputs in self.rows if outputs[output] == "Z"]
        if not released:
            return ""
        return minimal_sum(self.inputs, released)


def minimal_sum(pins, minterms, dont_cares=()):
    if not minterms:
        return "0"
    if len(minterms) + len(dont_cares) == 2 ** len(pins):
        return "1"
    implicants = {tuple(row[pin] for pin in pins) for row in [*minterms, *dont_cares]}
    primes = set()
    while implicants:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(implicants, key=str), 2):
            differ = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                combined = list(first)
                combined[differ[0]] = "-"
                merged.add(tuple(combined))
                used.update((first, second))
        primes |= implicants - used
        implicants = merged
    targets = {tuple(row[pin] for pin in pins) for row in minterms}
    cover = cheapest_cover(sorted(primes, key=str), targets)
    products = []
    for implicant in cover:
        literals = [pin if bit == 1 else f"!{pin}" for pin, bit in zip(pins, implicant) if bit != "-"]
        products.append("&".join(literals))
    if len(products) == 1:
        return products[0]
    return "|".join(f"({product})" if "&" in product else product for product in products)


def covers(implicant, minterm):
    return all(bit == "-" or bit == value for bit, value in zip(implicant, minterm))


def cheapest_cover(primes, targets):
    for size in range(1, len(primes) + 1):
        best = None
        for choice in itertools.combinations(primes, size):
            if all(any(covers(prime, target) for prime in choice) for target in targets):
                literals = sum(bit != "-" for prime in choice for bit in prime)
                if best is None or literals < best[0]:
                    best = (literals, choice)
        if best:
            return best[1]
    raise LogicError("no cover found")


@dataclass(frozen=True)
class Event:
    """kind is output, hidden or three_state; a three_state event's sense is that of its enable edge, and
    level is the value that the output is driven to while enabled."""
    pin: str
    side: tuple
    kind: str
    output: str = ""
    sense: str = ""
    level: int | None = None

    @property
    def side_state(self):
        return dict(self.side)

    @property
    def when(self):
        return term(self.side_state)

    @property
    def key(self):
        side = "_".join(f"{pin}{value}" for pin, value in self.side) or "none"
        return f"{self.pin}_{side}"


def events(table):
    found = []
    for pin in table.inputs:
        others = [other for other in table.inputs if other != pin]
        for side in vectors(others):
            low = {output: table.value(output, {**side, pin: 0}) for output in table.outputs}
            high = {output: table.value(output, {**side, pin: 1}) for output in table.outputs}
            moved = [output for output in table.outputs if low[output] != high[output]]
            side_key = tuple(sorted(side.items(), key=lambda item: table.inputs.index(item[0])))
            if not moved:
                found.append(Event(pin, side_key, "hidden"))
                continue
            for output in moved:
                if "Z" in (low[output], high[output]):
                    # a released output is enabled by the other edge of its pin
                    sense = "negative_unate" if high[output] == "Z" else "positive_unate"
                    level = low[output] if high[output] == "Z" else high[output]
                    found.append(Event(pin, side_key, "three_state", output, sense, level))
                    continue
                sense = "positive_unate" if high[output] == 1 else "negative_unate"
                found.append(Event(pin, side_key, "output", output, sense))
    return found
