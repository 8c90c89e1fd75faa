"""Holds a grid design's sign-off to its listed misses: it fails exactly those items and no other."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PASSING = ("pass", "n/a")


def failed_items(report: Path) -> tuple[str, set]:
    """The verdict and every failed CHECK or CHECK:ITEM of a sign-off report."""
    try:
        doc = json.loads(report.read_text())
        if doc["not_run"]:
            sys.exit(f"{report}: a partial run, which left out {', '.join(doc['not_run'])}")
        failed = set()
        for check, body in doc["checks"].items():
            status = body["status"].lower()
            items = [i for i in body.get("items", []) if i["status"].lower() not in PASSING]
            failed |= {f"{check}:{i['name']}" for i in items}
            if status not in PASSING and not items:
                failed.add(check)
        return doc["verdict"], failed
    except (OSError, KeyError, TypeError, AttributeError, ValueError) as e:
        sys.exit(f"{report}: cannot read the sign-off report ({e})")


def main(args: list[str]) -> int:
    if len(args) < 2:
        sys.exit("usage: python3 signoff/grid/expect.py NAME CHECK:ITEM ... (the design's listed misses)")
    name, listed = args[0], set(args[1:])
    verdict, failed = failed_items(ROOT / "build" / "signoff" / name / "report.json")
    if failed == listed:
        print(f"expect: {name} fails its listed misses only ({', '.join(sorted(listed))}); it is not signed off")
        return 0
    extra, met = sorted(failed - listed), sorted(listed - failed)
    words = []
    if extra:
        words.append(f"failed beyond its listed misses: {', '.join(extra)}")
    if met:
        words.append(f"met listed misses, so remove them from the list: {', '.join(met)}")
    print(f"expect: {name} ({verdict}) " + "; ".join(words), file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
