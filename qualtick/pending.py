# Pending list check
import re
import sys
from pathlib import Path

# accuracy gates may never wait on the list: a miss must fail CI instead
ACCURACY = re.compile(
    r"^(qualtick:(arcs|reference|goals:kit_median\w*)|plan:(heldout|expansion|timed_path|replay|idvg|kit_median))\b")
KEY = re.compile(r"^[\w.*-]+:\S+$")


class PendingError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if not KEY.match(fields[0]):
            raise PendingError(f"{path}:{number}: key does not parse: {fields[0]}")
        if len(fields) < 2 or not fields[1].strip():
            raise PendingError(f"{path}:{number}: row {fields[0]} has no reason")
        rows.append((fields[0], fields[1].strip()))
    return rows


def accuracy_rows(rows):
    return [key for key, _ in rows if ACCURACY.match(key)]


def main(path="signoff/pending"):
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}")
        return 1
    for key, reason in rows:
        print(f"  {key}  {reason}")
    bad = accuracy_rows(rows)
    if bad:
        print("pending: an accuracy gate stands on the list: " + ", ".join(bad))
        return 1
    print(f"pending: {len(rows)} rows, none of them an accuracy gate")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
