import argparse
import json
import os
import re
import sys
import tempfile
from pathlib import Path

import yaml

from kirtile.sizing import PAIR_FINGERS, PAIR_KINDS, PAIR_LENGTH, PAIR_WIDTH, PairError, pair_finger

KITS = ("ihp-sg13g2",)


class SpecError(Exception):
    pass


class Name:
    pattern = re.compile(r"[a-z][a-z0-9_]{0,31}")
    design = None

    def allowed(self):
        return f"a name matching ^{self.pattern.pattern}$"

    def check(self, key, value):
        if not isinstance(value, str):
            raise SpecError(f"{key}: {value!r} is not a string")
        if not self.pattern.fullmatch(value):
            raise SpecError(f"{key}: {value!r} does not match ^{self.pattern.pattern}$")
        return value


class Choice:
    design = None

    def __init__(self, options, noun=None):
        self.options = options
        self.noun = noun

    def allowed(self):
        return "one of " + ", ".join(self.options)

    def check(self, key, value):
        if isinstance(value, str) and value in self.options:
            return value
        known = ", ".join(self.options)
        if self.noun:
            raise SpecError(f"{key}: unknown {self.noun} {value!r}; known {self.noun}s: {known}")
        raise SpecError(f"{key}: {value!r} is not one of {known}")


class Given(dict):
    """A section that is left out entirely unless the specification gives it."""


class Range:
    def __init__(self, low, high, kind, design=None):
        self.low = low
        self.high = high
        self.kind = kind
        self.design = design

    def allowed(self):
        return f"{self.low} to {self.high}"

    def check(self, key, value):
        span = self.allowed()
        allowed = (int,) if self.kind is int else (int, float)

        # yaml true is an int to python
        if isinstance(value, bool) or not isinstance(value, allowed):
            what = "an int" if self.kind is int else "a number"
            raise SpecError(f"{key}: {value!r} is not {what} {span}")

        # written so that nan fails too
        if not self.low <= value <= self.high:
            raise SpecError(f"{key}: {value} is outside {span}")
        return self.kind(value)


# a key with a design value may be left out; the values are the design point of the
# Switch drive and Gate rails pages
SCHEMA = {
    "name": Name(),
    "kit": Choice(KITS, "kit"),
    "channels": Range(2, 16, int),
    "switch": {
        "topology": Choice(("tee", "plain")),
        "wn_um": Range(0.15, 100, float),
        "wp_um": Range(0.15, 100, float),
        "l_um": Range(0.13, 10, float),
        "b_wn_um": Range(0.15, 100, float, design=9),
        "b_wp_um": Range(0.15, 100, float, design=12),
        "b_ln_um": Range(0.13, 10, float, design=0.13),
        "b_lp_um": Range(0.13, 10, float, design=0.25),
    },
    "rails": {
        "diode_w_um": Range(0.15, 10, float, design=1),
        "diode_l_um": Range(0.13, 10, float, design=3.6),
        "mirror_w_um": Range(0.15, 10, float, design=0.5),
        "mirror_l_um": Range(0.13, 10, float, design=8),
        "mirror_fingers": Range(1, 8, int, design=1),
        "ratio": Range(1, 16, int, design=10),
        "decap_pf": Range(0.1, 8, float, design=2.4),
    },
    "esd_fingers": Range(1, 12, int),
    "ring": {
        "style": Choice(("ptap", "nwell", "both")),
        "tap_pitch_um": Range(0.68, 12, float),
    },
    # matched pairs drawn beside the block's cells, of the types given
    "pair": Given({kind: Given({
        "w_um": Range(*PAIR_WIDTH, float),
        "l_um": Range(*PAIR_LENGTH, float),
        "fingers": Range(*PAIR_FINGERS, int),
    }) for kind in PAIR_KINDS}),
}


def dotted(prefix, key):
    return f"{prefix}.{key}" if prefix else str(key)


def allowed(rule):
    if isinstance(rule, dict):
        return "a mapping of " + ", ".join(rule)
    return rule.allowed()


def optional(rule):
    if isinstance(rule, dict):
        return all(optional(each) for each in rule.values())
    return rule.design is not None


def design(schema=SCHEMA):
    """The design value of every key that has one, nested as in a specification."""
    values = {}
    for key, rule in schema.items():
        if isinstance(rule, Given):
            continue
        if isinstance(rule, dict):
            inner = design(rule)
            if inner:
                values[key] = inner
        elif rule.design is not None:
            values[key] = rule.design
    return values


def check_mapping(schema, data, prefix):
    if not isinstance(data, dict):
        raise SpecError(f"{prefix}: {data!r} is not {allowed(schema)}")

    for key in data:
        if key not in schema:
            known = ", ".join(schema)
            raise SpecError(f"{dotted(prefix, key)}: unknown key; known keys: {known}")

    checked = {}
    for key, rule in schema.items():
        where = dotted(prefix, key)
        if key in data:
            value = data[key]
        elif isinstance(rule, Given):
            continue
        elif optional(rule):
            value = {} if isinstance(rule, dict) else rule.design
        else:
            raise SpecError(f"{where}: missing; allowed {allowed(rule)}")

        if isinstance(rule, dict):
            checked[key] = check_mapping(rule, value, where)
        else:
            checked[key] = rule.check(where, value)
    return checked


def repeated(node, prefix="", schema=SCHEMA):
    """Refuse a key given twice in one mapping; yaml keeps the later value silently."""
    if isinstance(node, yaml.MappingNode):
        seen = {}
        for key, value in node.value:
            name = key.value if isinstance(key, yaml.ScalarNode) else str(key.value)
            where = dotted(prefix, name)
            rule = schema.get(name) if isinstance(schema, dict) else None
            if name in seen:
                lines = f"lines {seen[name] + 1} and {key.start_mark.line + 1}"
                if isinstance(schema, dict) and rule is None:
                    raise SpecError(f"{where}: unknown key, given twice ({lines}); known keys: {', '.join(schema)}")
                if rule is None:
                    raise SpecError(f"{where}: given twice ({lines})")
                raise SpecError(f"{where}: given twice ({lines}); allowed once, {allowed(rule)}")
            seen[name] = key.start_mark.line
            repeated(value, where, rule)
    elif isinstance(node, yaml.SequenceNode):
        for index, item in enumerate(node.value):
            repeated(item, dotted(prefix, index), None)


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
    checked = check_mapping(SCHEMA, data, "")

    # sizes that are in range one by one may still not make a pair
    for kind, sizes in checked.get("pair", {}).items():
        try:
            pair_finger(sizes["w_um"], sizes["l_um"], sizes["fingers"], kind)
        except PairError as error:
            raise SpecError(f"pair.{kind}.{error}") from None
    return checked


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
