import json
import math
import re
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations left by the detailed router, from its log (the last count after its final pass)."""
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M))
    if not counts:
        raise ReportError("no violation count in the detailed route log")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", text[counts[-1].end():], re.M):
        raise ReportError("detailed routing did not complete after its last violation count")
    return int(counts[-1].group(1))


def worst_slacks(text):
    """Worst setup and hold slack in ns from the STA log of one corner."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise ReportError("the STA log does not give its time unit as 1ns")

    # check_setup reports unclocked registers, ports without delays and unconstrained endpoints.
    problems = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.M)
    if problems:
        raise ReportError("constraints leave paths out: " + "; ".join(problems))

    slacks = []
    for role in ("max", "min"):
        found = re.findall(rf"^worst slack {role} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"expected one worst {role} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst {role} slack is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise ReportError(f"worst {role} slack is not finite: {found[0]}")
        slacks.append(value)
    return tuple(slacks)


def cell_count(text):
    """Standard cells of the finished design, fill cells excluded, from the flow's final metrics."""
    try:
        metrics = json.loads(text)
        count = metrics["finish__design__instance__count__stdcell"]
    except (ValueError, KeyError, TypeError):
        raise ReportError("no standard cell count in the final metrics") from None
    if not isinstance(count, int) or count <= 0:
        raise ReportError(f"cell count is not a positive integer: {count}")
    return count
