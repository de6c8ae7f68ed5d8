import argparse
import json
import os
import re
import sys
import tempfile
from pathlib import Path

import yaml

KITS = ("ihp-sg13g2",)


class SpecError(Exception):
    pass


class Name:
    pattern = re.compile(r"[a-z][a-z0-9_]{0,31}")

    def check(self, key, value):
        if not isinstance(value, str):
            raise SpecError(f"{key}: {value!r} is not a string")
        if not self.pattern.fullmatch(value):
            raise SpecError(f"{key}: {value!r} does not match ^{self.pattern.pattern}$")
        return value


class Choice:
    def __init__(self, options, noun=None):
        self.options = options
        self.noun = noun

    def check(self, key, value):
        if isinstance(value, str) and value in self.options:
            return value
        known = ", ".join(self.options)
        if self.noun:
            raise SpecError(f"{key}: unknown {self.noun} {value!r}; known {self.noun}s: {known}")
        raise SpecError(f"{key}: {value!r} is not one of {known}")


class Range:
    def __init__(self, low, high, kind):
        self.low = low
        self.high = high
        self.kind = kind

    def check(self, key, value):
        span = f"{self.low} to {self.high}"
        allowed = (int,) if self.kind is int else (int, float)

        # yaml true is an int to python
        if isinstance(value, bool) or not isinstance(value, allowed):
            what = "an int" if self.kind is int else "a number"
            raise SpecError(f"{key}: {value!r} is not {what} {span}")

        # written so that nan fails too
        if not self.low <= value <= self.high:
            raise SpecError(f"{key}: {value} is outside {span}")
        return self.kind(value)


SCHEMA = {
    "name": Name(),
    "kit": Choice(KITS, "kit"),
    "channels": Range(2, 16, int),
    "switch": {
        "topology": Choice(("tee", "plain")),
        "wn_um": Range(0.15, 100, float),
        "wp_um": Range(0.15, 100, float),
        "l_um": Range(0.13, 10, float),
        "b_wn_um": Range(0.15, 100, float),
        "b_wp_um": Range(0.15, 100, float),
        "b_ln_um": Range(0.13, 10, float),
        "b_lp_um": Range(0.13, 10, float),
    },
    "rails": {
        "diode_w_um": Range(0.15, 10, float),
        "diode_l_um": Range(0.13, 10, float),
        "mirror_w_um": Range(0.15, 10, float),
        "mirror_l_um": Range(0.13, 10, float),
        "mirror_fingers": Range(1, 8, int),
        "ratio": Range(1, 16, int),
        "decap_pf": Range(0.1, 8, float),
    },
    "esd_fingers": Range(1, 12, int),
    "ring": {
        "style": Choice(("ptap", "nwell", "both")),
        "tap_pitch_um": Range(0.68, 12, float),
    },
}


def dotted(prefix, key):
    return f"{prefix}.{key}" if prefix else str(key)


def check_mapping(schema, data, prefix):
    if not isinstance(data, dict):
        raise SpecError(f"{prefix}: {data!r} is not a mapping")

    for key in data:
        if key not in schema:
            known = ", ".join(schema)
            raise SpecError(f"{dotted(prefix, key)}: unknown key; known keys: {known}")

    checked = {}
    for key, rule in schema.items():
        where = dotted(prefix, key)
        if key not in data:
            raise SpecError(f"{where}: missing")
        if isinstance(rule, dict):
            checked[key] = check_mapping(rule, data[key], where)
        else:
            checked[key] = rule.check(where, data[key])
    return checked


def repeated(node, prefix=""):
    """Refuse a key given twice in one mapping; yaml keeps the later value silently."""
    if isinstance(node, yaml.MappingNode):
        seen = {}
        for key, value in node.value:
            name = key.value if isinstance(key, yaml.ScalarNode) else str(key.value)
            where = dotted(prefix, name)
            if name in seen:
                raise SpecError(f"{where}: given twice (lines {seen[name] + 1} and {key.start_mark.line + 1})")
            seen[name] = key.start_mark.line
            repeated(value, where)
    elif isinstance(node, yaml.SequenceNode):
        for index, item in enumerate(node.value):
            repeated(item, dotted(prefix, index))


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read: {error}") from None

    try:
        repeated(yaml.compose(text, Loader=yaml.SafeLoader))
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}: " if mark else ""
        problem = getattr(error, "problem", None) or str(error)
        raise SpecError(f"{path}: not valid YAML ({where}{problem})") from None

    if not isinstance(data, dict):
        raise SpecError(f"{path}: top level is {type(data).__name__}, not a mapping")
    return check_mapping(SCHEMA, data, "")


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            os.fchmod(stream.fileno(), 0o644)
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temp, path)
    except BaseException:
        Path(temp).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kirtile.spec")
    parser.add_argument("spec", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    try:
        spec = load(args.spec)
    except SpecError as error:
        print(f"spec: {error}", file=sys.stderr)
        return 2
    text = json.dumps(spec, sort_keys=True, indent=2) + "\n"

    if args.out is None:
        sys.stdout.write(text)
        return 0
    try:
        write_atomic(args.out, text)
    except OSError as error:
        print(f"spec: cannot write {args.out}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
