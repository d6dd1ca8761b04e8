# ==============================================================================
# cputable.py  CPU time of the sign-off runs by bench and corner
# ==============================================================================

import argparse
import pathlib
import sys

RUN_LIMIT_MIN = 30
TOTAL_LIMIT_MIN = 150


class TableError(ValueError):
    pass


def read(path):
    """User plus system seconds of every ngspice run listed in one cpu.txt."""
    total = 0.0
    count = 0
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            user, system = float(fields[-2]), float(fields[-1])
        except (IndexError, ValueError):
            raise TableError(f"{path}:{number}: unparsed line '{line}'") from None
        if len(fields) < 3 or user < 0 or system < 0:
            raise TableError(f"{path}:{number}: unparsed line '{line}'")
        total += user + system
        count += 1
    if count == 0:
        raise TableError(f"{path}: no run listed")
    return total


def table(root):
    """{(bench, corner): seconds} from every cpu.txt below root, whose folder
    is .../BENCH/CORNER/cpu.txt."""
    rows = {}
    for path in sorted(pathlib.Path(root).rglob("cpu.txt")):
        key = (path.parent.parent.name, path.parent.name)
        rows[key] = rows.get(key, 0.0) + read(path)
    if not rows:
        raise TableError(f"no cpu.txt below {root}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebec.cputable")
    parser.add_argument("root", help="sign-off build folder")
    args = parser.parse_args(argv)
    try:
        rows = table(args.root)
    except (OSError, TableError) as error:
        print(f"rebec.cputable: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12} {'corner':<10} {'CPU min':>8}")
    for (bench, corner), seconds in sorted(rows.items()):
        flag = "  over the 30-minute run budget" if seconds > 60 * RUN_LIMIT_MIN else ""
        print(f"{bench:<12} {corner:<10} {seconds / 60:8.1f}{flag}")
    total = sum(rows.values()) / 60
    flag = "  over the 150-minute budget" if total > TOTAL_LIMIT_MIN else ""
    print(f"{'sum':<23} {total:8.1f}{flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
