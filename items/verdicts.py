import json
from pathlib import Path


# a miss is a measured figure past its limit; an error means the check could not judge the cell
STATES = ("pass", "miss", "error")


class VerdictError(RuntimeError):
    pass


def verdict_path(build, corner, check):
    return Path(build) / corner / "verdicts" / f"{check}.json"


def write(build, corner, check, cells):
    """cells: {cell: (state, figure)}, one entry for every cell that the check judged."""
    unknown = sorted(str(state) for state, _ in cells.values() if state not in STATES)
    if unknown:
        raise VerdictError(f"verdict states {', '.join(unknown)} are not {', '.join(STATES)}")
    path = verdict_path(build, corner, check)
    path.parent.mkdir(parents=True, exist_ok=True)
    content = {"check": check, "corner": corner,
               "cells": {cell: {"state": state, "figure": str(figure)}
                         for cell, (state, figure) in sorted(cells.items())}}
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(content, indent=1))
    temporary.replace(path)
    return path


def read(build, corner, check):
    """Returns {cell: (state, figure)}; a missing or garbled file is an error."""
    path = verdict_path(build, corner, check)
    if not path.is_file():
        raise VerdictError(f"{path} is missing; run the {check} check first")
    try:
        content = json.loads(path.read_text())
        if content["check"] != check or content["corner"] != corner:
            raise VerdictError(f"{path} holds {content['check']} at {content['corner']}, not {check} at {corner}")
        cells = {}
        for cell, entry in content["cells"].items():
            if entry["state"] not in STATES or not isinstance(entry["figure"], str):
                raise VerdictError(f"{path}: {cell} has no state of {', '.join(STATES)} and text figure")
            cells[cell] = (entry["state"], entry["figure"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise VerdictError(f"{path} is garbled: {error!r}") from None
    return cells
