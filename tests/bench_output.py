# ----------------------------------------------------------------------------
# bench_output.py : figures printed by a bench deck
# ----------------------------------------------------------------------------

import math
import re


def figures_of(output: str, wanted: list[str]) -> dict:
    """Figures printed as 'name = number'; every wanted one, once, finite."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in wanted:
        values = found.get(name, [])
        if len(values) != 1:
            raise RuntimeError(f"bench failed: {name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise RuntimeError(f"bench failed: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise RuntimeError(f"bench failed: {name} = {values[0]} is not finite")
        figures[name] = value
    return figures
