import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "spec" / "limits.toml"


class SpecError(RuntimeError):
    pass


def read(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"can't read limits {path}: {error}") from None


def number(section, key, path=LIMITS):
    try:
        value = read(path)[section][key]
    except (KeyError, TypeError):
        raise SpecError(f"{path} has no [{section}] {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{path}: [{section}] {key} is not a number")
    return float(value)
