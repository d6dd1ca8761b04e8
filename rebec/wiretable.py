# ==============================================================================
# wiretable.py  row moves between two wire loads
# ==============================================================================

import argparse
import csv
import math
import pathlib
import sys
import tomllib


class WireError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_values(path):
    """{row: {corner: value}} from a sign-off run's spec/values.csv."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WireError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise WireError(f"{path}:{number}: unparsed value {line['value']!r}") from None
            if not math.isfinite(value) or not line["row"] or not line["where"]:
                raise WireError(f"{path}:{number}: unparsed line")
            rows.setdefault(line["row"], {})[line["where"]] = value
    if not rows:
        raise WireError(f"{path}: no rows")
    return rows


def read_limits(config):
    """[(row, min, max, unit)] in the order of the configuration and its includes."""
    config = pathlib.Path(config)
    data = tomllib.loads(config.read_text())
    limits = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        limits += read_limits(pathlib.Path(name) if pathlib.Path(name).exists()
                              else config.parent / pathlib.Path(name).name)
    for spec in data.get("spec", []):
        if spec.get("stretch"):
            continue
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise WireError(f"{config}: row {spec.get('name')} has no limit")
        limits.append((spec["name"], low, high, spec.get("unit", "")))
    return limits


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margin(value, low, high):
    """Distance from the nearer limit, negative when the value misses."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def worst(values, low, high):
    """(corner, value, margin) of the corner nearest its limit."""
    return min(((corner, value, margin(value, low, high)) for corner, value in values.items()),
               key=lambda item: item[2])


def largest_move(base, doubled):
    """(corner, move) of the largest change between the runs, over shared corners."""
    shared = sorted(set(base) & set(doubled))
    if not shared:
        raise WireError("no corner in both runs")
    return max(((corner, doubled[corner] - base[corner]) for corner in shared),
               key=lambda item: abs(item[1]))


def rows(limits, base, doubled):
    """One entry a row: figures at both loads, the largest move and the margin left."""
    table = []
    for name, low, high, unit in limits:
        entry = {"row": name, "low": low, "high": high, "unit": unit}
        for key, run in (("base", base), ("doubled", doubled)):
            if name in run:
                entry[key] = worst(run[name], low, high)
        if name in base and name in doubled:
            entry["move"] = largest_move(base[name], doubled[name])
        entry["lost"] = sorted(set(base.get(name, {})) ^ set(doubled.get(name, {})))
        table.append(entry)
    return table


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    return f"at least {number(low)}" if low is not None else f"at most {number(high)}"


def markdown(table):
    lines = ["| Row | Limit | Unit | 0.15 fF, worst (corner) | 0.30 fF, worst (corner) "
             "| Largest move (corner) | Margin left at 0.30 fF |",
             "|-----|-------|------|------|------|------|------|"]
    for entry in table:
        cells = [entry["row"], limit_text(entry["low"], entry["high"]), entry["unit"]]
        for key in ("base", "doubled"):
            found = entry.get(key)
            cells.append(f"{number(found[1])} ({found[0]})" if found else "no value")
        move = entry.get("move")
        cells.append(f"{move[1]:+.3g} ({move[0]})" if move else "")
        doubled = entry.get("doubled")
        if doubled is None:
            cells.append("")
        else:
            cells.append(number(doubled[2]) + (", missed" if doubled[2] < 0 else ""))
        if entry["lost"]:
            cells[-1] = ", ".join(filter(None, [cells[-1], "no value at " + ", ".join(entry["lost"])
                                                + " in one run"]))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.wiretable")
    parser.add_argument("config", help="sign-off configuration with its rows")
    parser.add_argument("base", help="values.csv of the run at the estimated wire load")
    parser.add_argument("doubled", help="values.csv of the run at twice that load")
    args = parser.parse_args(argv)
    try:
        table = rows(read_limits(args.config), read_values(args.base), read_values(args.doubled))
    except (OSError, KeyError, tomllib.TOMLDecodeError, WireError) as error:
        print(f"rebec.wiretable: {error}", file=sys.stderr)
        return 1
    print(markdown(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
