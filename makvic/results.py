import csv
import sys
import tomllib

from makvic.measure import MeasureError, worst

CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: row {record.get('row')} at {record.get('where')} has no number") from None
                values.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except KeyError as error:
        raise MeasureError(f"{path}: no column {error}") from None
    return values


def corner_names(limits):
    names = [corner["name"] for corner in limits.get("corner", [])]
    return names or CORNERS


def table(limits_path, values_path):
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    values = read_values(values_path)
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Worst | Netlist | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        if "min" in row and "max" in row:
            limit = f"{row['min']:g} to {row['max']:g}"
        elif "min" in row:
            limit = f"at least {row['min']:g}"
        elif "max" in row:
            limit = f"at most {row['max']:g}"
        else:
            limit = "reported"
        limit = f"{limit} {row.get('unit', '')}".strip()
        measured = values.get(row["name"], {})
        cells = [f"{measured[corner][0]:.4g}" if corner in measured else "" for corner in CORNERS]
        drawn = sorted(entry[0] for where, entry in measured.items() if where.startswith("tt sample "))
        summary = [(where, entry[0]) for where, entry in measured.items() if where.startswith("tt, ")]
        if row.get("statistic") and summary:
            cells[0] = f"{summary[0][1]:.4g} ({summary[0][0].removeprefix('tt, ')})"
        elif row.get("samples") and drawn:
            cells[0] = f"{drawn[0]:.4g} to {drawn[-1]:.4g}, {len(drawn)} samples"
        if not measured:
            lines.append(f"| {row['name']} | {limit} | {' | '.join(cells)} | | | not measured |")
            continue
        netlist = ", ".join(sorted({entry[1] for entry in measured.values()}))
        plain = {where: entry[0] for where, entry in measured.items()}
        if "min" in row or "max" in row:
            where, value = worst(plain, row.get("min"), row.get("max"))
            inside = row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
            status = "met" if inside else "missed"
        else:
            where, value = max(plain.items(), key=lambda item: abs(item[1]))
            status = "reported"
        # Mismatch samples run at typical alone.
        expected = ["tt"] if row.get("samples") else row.get("corners", corner_names(limits))
        absent = [corner for corner in expected
                  if not any(place == corner or place.startswith((corner + " ", corner + ",")) for place in plain)]
        if row.get("samples") and not row.get("statistic") and len(drawn) < row["samples"]:
            absent.append(f"tt ({len(drawn)} of {row['samples']} samples)")
        if absent and status != "missed":
            status = f"incomplete, no value at {', '.join(absent)}"
        if row.get("stretch"):
            status += ", stretch"
        lines.append(f"| {row['name']} | {limit} | {' | '.join(cells)} | {value:.4g} at {where} | {netlist} | {status} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m makvic.results LIMITS.toml values.csv", file=sys.stderr)
        return 2
    try:
        print(table(*arguments))
    except MeasureError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
