# ==============================================================================
# mismatch.py  worst figures over the mismatch seeds
# ==============================================================================

import argparse
import json
import math
import pathlib
import re
import sys

from rebec.model import spur

F_REF = 312.5e6


class MismatchError(ValueError):
    pass


def read(path, count):
    """Per-seed records, one JSON object a line, each with its seed."""
    records = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise MismatchError(f"{path}:{number}: {error}") from None
        if not isinstance(record, dict) or "seed" not in record:
            raise MismatchError(f"{path}:{number}: no seed")
        for name, value in record.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MismatchError(f"{path}:{number}: {name} is not a finite number")
        records.append(record)
    if len(records) != count:
        raise MismatchError(f"{path}: {len(records)} seeds, {count} expected")
    seeds = [record["seed"] for record in records]
    if len(set(seeds)) != len(seeds):
        raise MismatchError(f"{path}: a seed is listed twice")
    return records


def column(records, name):
    missing = [record["seed"] for record in records if name not in record]
    if missing:
        raise MismatchError(f"{name} missing at seeds {missing}")
    return [record[name] for record in records]


def worst(records, name, key=lambda value: value):
    """The record whose figure is largest by key, and that figure."""
    values = column(records, name)
    index = max(range(len(values)), key=lambda i: key(values[i]))
    return records[index], values[index]


def summary(records):
    result = {"seeds": len(records)}

    # combiner spurs, the larger of a third and two thirds of the output
    for name in ("spur_third_dbc", "spur_third_low_dbc", "spur_third_high_dbc"):
        record, value = worst(records, name)
        result[name] = value
    result["spur_third_seed"] = worst(records, "spur_third_dbc")[0]["seed"]

    # tap edges against their ideal thirds
    taps = sorted({name for record in records for name in record
                   if re.fullmatch(r"offset_p[012]_(rise|fall)_ps", name)})
    if not taps:
        raise MismatchError("no tap offsets in the records")
    result["tap_offset_max_ps"] = max(abs(value) for name in taps
                                      for value in column(records, name))

    # PFD-and-pump zero against the lock point
    record, offset = worst(records, "offset_ps", key=abs)
    offsets = column(records, "offset_ps")
    mean = sum(offsets) / len(offsets)
    result["offset_spread_ps"] = abs(offset)
    result["offset_worst_ps"] = offset
    result["offset_worst_seed"] = record["seed"]
    result["offset_mean_ps"] = mean
    result["offset_sigma_ps"] = math.sqrt(
        sum((value - mean) ** 2 for value in offsets) / max(len(offsets) - 1, 1))

    # The worst offset's drift through the model, the early injected edge
    # left out, so a model estimate of the drift term alone
    beta = record.get("beta")
    if beta is None:
        raise MismatchError(f"no beta at the worst offset's seed {record['seed']}")
    result["offset_spur_est_dbc"] = spur.estimate(beta, 1e-12 * offset, 0.0, 0.0, F_REF)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.mismatch")
    parser.add_argument("records", help="per-seed JSON lines")
    parser.add_argument("--seeds", type=int, required=True, help="seeds expected")
    args = parser.parse_args(argv)
    try:
        result = summary(read(args.records, args.seeds))
    except (OSError, MismatchError, spur.ModelError) as error:
        print(f"rebec.mismatch: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
