"""Design variables of a block"""

import math
import os
import tomllib
from dataclasses import dataclass

from wood import block as blocks
from wood import kits

# Finger widths stand for the sizing file's total widths
FINGER_KEYS = {"finger_wn": "wn", "finger_wp": "wp"}
COUNT_KEYS = {"nf", "pieces"}

# A row named X_tt_ff is row X at the tt and ff corners only, X_low_supply is row X
# at tt and ff with the supply at the low end of its range, and X_tt_rcorners is row X
# at tt with res and cap high and low over the supply range
PART_SUFFIXES = ("_tt_ff", "_low_supply", "_tt_rcorners")

# Digits kept on a grid value, so that 0.15 + 7 * 0.05 reads 0.5
DIGITS = 6


class SpaceError(Exception):
    pass


@dataclass(frozen=True)
class Variable:
    """One design variable: a sizing key and the values it may take, in order."""
    group: str
    key: str
    values: tuple

    @property
    def name(self):
        return f"{self.group}.{self.key}"

    def nearest(self, number):
        """Return the index of the value closest to number (the lower one on a tie)."""
        return min(range(len(self.values)),
                   key=lambda index: (abs(self.values[index] - number), index))


def grid_values(where, entry):
    """Return the values of one variable entry: a list, or a range with a grid."""
    if not isinstance(entry, dict):
        raise SpaceError(f"{where} is not a table")
    if "values" in entry:
        if set(entry) != {"values"}:
            raise SpaceError(f"{where} gives values with other keys")
        values = entry["values"]
        if not isinstance(values, list) or not values:
            raise SpaceError(f"{where}.values is not a list of values")
        for value in values:
            if type(value) not in (int, float) or not math.isfinite(value) or value <= 0:
                raise SpaceError(f"{where}.values holds {value!r}, not a size above 0")
        if len(set(values)) != len(values) or list(values) != sorted(values):
            raise SpaceError(f"{where}.values must rise with no value twice")
        return tuple(values)
    unknown = set(entry) - {"min", "max", "grid"}
    if unknown:
        raise SpaceError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
    for key in ("min", "max"):
        if key not in entry:
            raise SpaceError(f"{where} has no {key}")
    low, high, step = entry["min"], entry["max"], entry.get("grid", 1)
    for key, number in (("min", low), ("max", high), ("grid", step)):
        if type(number) not in (int, float) or not math.isfinite(number) or number <= 0:
            raise SpaceError(f"{where}.{key} = {number!r} is not a number above 0")
    if high < low:
        raise SpaceError(f"{where} has max {high} below min {low}")
    steps = (high - low) / step
    if abs(steps - round(steps)) > 1e-9:
        raise SpaceError(f"{where}: max {high} is not on the grid of {step} from {low}")
    whole = all(type(number) is int for number in (low, high, step))
    values = [low + index * step for index in range(round(steps) + 1)]
    return tuple(int(value) if whole else round(value, DIGITS) for value in values)


def path(block, base=None):
    return os.path.join(blocks.block_dir(block, base), "variables.toml")


def read(block, base=None):
    """Read a block's variables file as a table."""
    where = path(block, base)
    shown = os.path.relpath(where, base or blocks.root())
    try:
        with open(where, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SpaceError(f"no variables file {shown}")
    except OSError as error:
        raise SpaceError(f"can't read {shown}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpaceError(f"garbled variables file {shown}: {error}")


def required(topology):
    """Return the sizing keys that each group of a topology needs, by group."""
    needed = {}
    for _name, kind, *_nets, group in topology.MOSFETS:
        needed.setdefault(group, set()).update(
            (blocks.WIDTH_KEYS[kind], blocks.LENGTH_KEYS[kind], "nf"))
    for _name, _first, _last, group in topology.STRINGS:
        needed.setdefault(group, set()).update(("piece_w", "piece_l", "pieces"))
    for _name, group, _count in getattr(topology, "DUMMIES", []):
        needed.setdefault(group, set()).update(("piece_w", "piece_l"))
    return needed


def load(block, kit_name, base=None):
    """Return the design variables of a block on a kit, group by group."""
    kits.load(kit_name)
    needed = required(blocks.load_topology(block, base))
    table = read(block, base).get(kit_name)
    if not isinstance(table, dict) or not table:
        raise SpaceError(f"variables.toml of {block} has no [{kit_name}.*] variables")
    variables = []
    for group, entries in table.items():
        if not isinstance(entries, dict):
            raise SpaceError(f"{kit_name}.{group} is not a table of variables")
        if group not in needed:
            raise SpaceError(f"{kit_name}.{group} is not a group of {block}"
                             f" (its groups: {', '.join(sorted(needed))})")
        taken = {}
        for key, entry in entries.items():
            where = f"{kit_name}.{group}.{key}"
            sizing_key = FINGER_KEYS.get(key, key)
            if key == "l" and group in needed and "nf" in needed[group]:
                raise SpaceError(f"{where} is one length for both device types, give"
                                 f" {kit_name}.{group}.ln and {kit_name}.{group}.lp in its place")
            if sizing_key not in blocks.COUNTS | blocks.SIZES:
                raise SpaceError(f"{where} is not a sizing key")
            if sizing_key not in needed[group]:
                raise SpaceError(f"{where} is not a key of {group} in {block}"
                                 f" (its keys: {', '.join(sorted(needed[group]))})")
            if sizing_key in taken:
                raise SpaceError(f"{where} gives {group}.{sizing_key} again after"
                                 f" {taken[sizing_key]}")
            taken[sizing_key] = key
            values = grid_values(where, entry)
            if key in COUNT_KEYS and any(type(value) is not int for value in values):
                raise SpaceError(f"{where} must take whole numbers")
            variables.append(Variable(group, key, values))

    # Refuse a space that leaves a group or key of the block out
    for group in sorted(needed):
        if group not in table:
            raise SpaceError(f"variables.toml of {block} has no [{kit_name}.{group}] variables")
        given_keys = {FINGER_KEYS.get(key, key) for key in table[group]}
        for key in sorted(needed[group] - given_keys):
            shown = f"finger_{key} (or {key})" if f"finger_{key}" in FINGER_KEYS else key
            raise SpaceError(f"variables.toml of {block} has no {kit_name}.{group}.{shown}")
    return variables


def bands(block, table_name, base=None):
    """Return the bands of one table of a block's variables file, by row, in the row's unit."""
    table = read(block, base).get(table_name)
    if not isinstance(table, dict):
        raise SpaceError(f"variables.toml of {block} has no [{table_name}] table")
    for name, number in table.items():
        if type(number) not in (int, float) or not math.isfinite(number) or number < 0:
            raise SpaceError(f"{table_name}.{name} = {number!r} is not a band of 0 or more")
    return dict(table)


def guards(block, base=None):
    """Return the guard band of each row, in the row's unit."""
    return bands(block, "guard", base)


def screens(block, base=None):
    """Return the screening band of each nominal row, in the row's unit."""
    return bands(block, "screen", base)


def band(table, row, table_name="guard"):
    """Return the band of a row, a part of a row taking its whole row's band."""
    if row in table:
        return table[row]
    whole = next((row.removesuffix(suffix) for suffix in PART_SUFFIXES
                  if row.endswith(suffix)), row)
    if whole != row and whole in table:
        return table[whole]
    also = f", nor has {whole}," if whole != row else ""
    kind = {"guard": "guard band", "screen": "screening band"}[table_name]
    raise SpaceError(f"row {row} has no {kind}{also} in [{table_name}] of variables.toml")


def sizing_of(variables, values):
    """Return the sizing tables for one value of each variable, by name."""
    sizing = {}
    for variable in variables:
        if variable.name not in values:
            raise SpaceError(f"no value for {variable.name}")
        sizing.setdefault(variable.group, {})[variable.key] = values[variable.name]

    # Turn finger widths into total widths
    for group, table in sizing.items():
        for key, total in FINGER_KEYS.items():
            if key in table:
                if "nf" not in table:
                    raise SpaceError(f"{group}.{key} needs {group}.nf")
                table[total] = round(table.pop(key) * table["nf"], DIGITS)
    return sizing


def values_of(variables, indexes):
    """Return the value of each variable, by name, from one index a variable."""
    if len(indexes) != len(variables):
        raise SpaceError(f"{len(indexes)} indexes for {len(variables)} variables")
    values = {}
    for variable, index in zip(variables, indexes):
        if type(index) is not int or not 0 <= index < len(variable.values):
            raise SpaceError(f"index {index!r} is outside {variable.name}"
                             f" (0 to {len(variable.values) - 1})")
        values[variable.name] = variable.values[index]
    return values


def given(variable, sizing):
    """Return the number that a sizing gives for one variable."""
    table = sizing.get(variable.group)
    if not isinstance(table, dict):
        raise SpaceError(f"the sizing has no [{variable.group}] group")
    if variable.key in FINGER_KEYS:
        width = FINGER_KEYS[variable.key]
        for key in (width, "nf"):
            if key not in table:
                raise SpaceError(f"the sizing has no {variable.group}.{key}")
        total = table[width]
        if type(table["nf"]) is not int or table["nf"] < 1:
            raise SpaceError(f"the sizing has {variable.group}.nf = {table['nf']!r},"
                             f" not a whole number of 1 or more")
        number = total / table["nf"]
    elif variable.key in table:
        number = table[variable.key]
    else:
        raise SpaceError(f"the sizing has no {variable.name}")
    return number


def indexes_of(variables, sizing):
    """Return the grid indexes nearest to a sizing, as a start point for the engines."""
    return [variable.nearest(given(variable, sizing)) for variable in variables]
