"""Typical-corner record of the logic bench

Writes tests/cases/logic_tt_record.json, the DCO tables and delays on which
the logic bench's plant runs. Given the path of a record that the blocks
bench wrote at tt, it copies that record's corner, temperature, tables and
the delays that the model reads, and notes where they came from. Given
none, it writes model/corner.py's synthetic record, whose period is linear
in code, and says so in its source.

    build/venv/bin/python tests/cases/logic_tt_record.py [BLOCKS_RECORD]
"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.corner import DEFAULT_DELAYS, REQUIRED_DELAYS, RecordError, load, synthetic_record  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "logic_tt_record.json"


def measured(path):
    """Return the tt record at a path, checked by the model's reader."""
    record = json.loads(Path(path).read_text())
    corner = load(record)
    if corner.name != "tt":
        raise RecordError(f"{path} holds corner {corner.name}, not tt")
    origin = record.get("source", "no source given")
    source = f"copied from the blocks bench's record {Path(path).name} ({origin}) by tests/cases/logic_tt_record.py"
    delays = {key: value for key, value in record["delays"].items() if key in (*REQUIRED_DELAYS, *DEFAULT_DELAYS)}
    return {"corner": record["corner"], "temperature": record["temperature"], "source": source,
            "tables": record["tables"], "delays": delays}


def synthetic():
    record = synthetic_record("tt")
    record["source"] += "; written by tests/cases/logic_tt_record.py"
    return record


def dumps(record):
    """Return the record as JSON with one table row a line."""
    lines = ["{"]
    for index, (key, value) in enumerate(record.items()):
        end = "," if index < len(record) - 1 else ""
        if key != "tables":
            lines.append(f" {json.dumps(key)}: {json.dumps(value)}{end}")
            continue
        lines.append(' "tables": {')
        for number, (temperature, rows) in enumerate(value.items()):
            lines.append(f"  {json.dumps(temperature)}: [")
            lines += [f"   {json.dumps(row)}{',' if place < len(rows) - 1 else ''}" for place, row in enumerate(rows)]
            lines.append(f"  ]{',' if number < len(value) - 1 else ''}")
        lines.append(f" }}{end}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?", help="the blocks bench's JSON record at tt")
    arguments = parser.parse_args()

    print(f"reading {arguments.record}" if arguments.record else "writing the synthetic record", file=sys.stderr)
    record = measured(arguments.record) if arguments.record else synthetic()

    # Check the result as the bench will read it
    load(record)
    OUTPUT.write_text(dumps(record))
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {record['source']}", file=sys.stderr)


if __name__ == "__main__":
    main()
