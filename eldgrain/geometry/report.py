# ------------------------------------------------------------------
# report.py: report records and their text
# ------------------------------------------------------------------
from dataclasses import dataclass, field
from typing import Optional

from eldgrain.geometry.layout import RING_LAYERS

# ------------------------------------------------------------------
# Report records
# ------------------------------------------------------------------
@dataclass
class Result:
    group:        str
    row:          Optional[float]   # row y centre in um, None for the array
    centroids:    dict              # member name to (x, y) in um or None
    spread_x_nm:  Optional[float]
    spread_y_nm:  Optional[float]
    passed:       bool
    problems:     list = field(default_factory=list)


@dataclass
class RingResult:
    name:      str
    layer:     str
    net:       str
    closure:   str                  # closed, open, missing, ambiguous or N holes
    tied:      Optional[bool]       # None without a single ring polygon
    passed:    bool
    problems:  list = field(default_factory=list)


@dataclass
class Report:
    cell:          str
    groups:        list             # group names in intent order
    results:       list = field(default_factory=list)
    rings:         list = field(default_factory=list)    # ring names in intent order
    ring_results:  list = field(default_factory=list)
    unlisted:      list = field(default_factory=list)    # drawn rings no entry names
    rings_checked: bool = False

    @property
    def centroids_passed(self) -> bool:
        return bool(self.results) and all(result.passed for result in self.results)

    @property
    def rings_passed(self) -> bool:
        return (len(self.ring_results) == len(self.rings) and not self.unlisted
                and all(result.passed for result in self.ring_results))

    @property
    def passed(self) -> bool:
        # a report with neither part has checked nothing
        parts = []
        if self.groups or not (self.rings or self.unlisted):
            parts.append(self.centroids_passed)
        if self.rings or self.unlisted:
            parts.append(self.rings_passed)
        return all(parts)

    def failed_groups(self) -> list:
        failed = {result.group for result in self.results if not result.passed}
        return [name for name in self.groups if name in failed]

    def failed_rings(self) -> list:
        return ([result.name for result in self.ring_results if not result.passed]
                + [result.name for result in self.unlisted])


# ------------------------------------------------------------------
# Text report
# ------------------------------------------------------------------
def format_report(report: Report) -> str:
    numbers = [value for result in report.results for point in result.centroids.values()
               if point for value in point]
    width = max([7] + [len(f"{value:.4f}") for value in numbers])

    spreads = [value for result in report.results
               for value in (result.spread_x_nm, result.spread_y_nm) if value is not None]
    spread_width = max([5] + [len(f"{value:.1f}") for value in spreads])

    def coordinate(value):
        return f"{'-':>{width}}" if value is None else f"{value:{width}.4f}"

    def spread(value):
        return f"{'-':>{spread_width}}" if value is None else f"{value:{spread_width}.1f}"

    rows = []
    for result in report.results:
        label = "array" if result.row is None else f"row y={result.row:.3f}"
        members = "  ".join(
            f"{member} ({coordinate(point[0] if point else None)}, "
            f"{coordinate(point[1] if point else None)})"
            for member, point in result.centroids.items())
        if result.passed:
            verdict = "pass"
        else:
            verdict = f"FAIL centroid off ({', '.join(result.problems)})"
        rows.append((result.group, label, members,
                     f"dx {spread(result.spread_x_nm)} nm  dy {spread(result.spread_y_nm)} nm",
                     verdict))

    ring_rows = []
    for result in report.ring_results + report.unlisted:
        tie = "-" if result.tied is None else "tied" if result.tied else "untied"
        verdict = "pass" if result.passed else f"FAIL {', '.join(result.problems)}"
        ring_rows.append((result.name, result.layer, result.net, result.closure, tie, verdict))

    # ring names share the first column with group names
    group_width   = max([len(row[0]) for row in rows + ring_rows] + [1])
    label_width   = max([len(row[1]) for row in rows] + [1])
    member_width  = max([len(row[2]) for row in rows] + [1])
    layer_width   = max([len(name) for name in RING_LAYERS])
    net_width     = max([len(row[2]) for row in ring_rows] + [1])
    closure_width = max([len(row[3]) for row in ring_rows] + [len("closed")])
    tie_width     = len("untied")

    lines = [
        f"{group:<{group_width}}  {label:<{label_width}}  {members:<{member_width}}  {spreads}  {verdict}"
        for group, label, members, spreads, verdict in rows
    ]
    if report.groups:
        failed = report.failed_groups()
        if report.centroids_passed:
            lines.append("centroid: PASS")
        else:
            lines.append(f"centroid: FAIL ({len(failed)} of {len(report.groups)} groups)")

    lines += [
        f"{name:<{group_width}}  ring {layer:<{layer_width}}  {net:<{net_width}}  "
        f"{closure:<{closure_width}}  {tie:<{tie_width}}  {verdict}"
        for name, layer, net, closure, tie, verdict in ring_rows
    ]
    checked = len(report.rings) + len(report.unlisted)
    if checked:
        failed = report.failed_rings()
        if report.rings_passed:
            lines.append(f"ring: PASS ({checked} of {checked} rings)")
        else:
            lines.append(f"ring: FAIL ({len(failed)} of {checked} rings)")
    elif report.rings_checked:
        lines.append("ring: none drawn, none listed")
    return "\n".join(lines) + "\n"
