import hashlib
import json
import os
import textwrap
from pathlib import Path

from subcell_audit.checks import LEVELS
from subcell_audit.checks.abutment import members_of, profile_name
from subcell_audit.library import AuditError


def shown(path):
    """A path as a report gives it: from $PDK_ROOT or $FLOW_HOME, or relative to the working folder."""
    text = str(path)
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        base = os.environ.get(variable)
        if base and text.startswith(base.rstrip("/") + "/"):
            return f"${variable}{text[len(base.rstrip('/')):]}"
    try:
        return str(Path(text).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return text


class Written:
    """The reports that the audit wrote for one library under one folder, each with the SHA-256 of its text,
    kept in a hidden file beside the library report. A file counts as the audit's own only where it still holds
    exactly what the audit wrote there, so a file of the user's is never deleted or overwritten, whatever it
    holds."""

    def __init__(self, out, library):
        self.out = Path(out)
        self.path = self.out / f".{library}.written"
        self.files = {}
        if self.path.is_symlink() or (self.path.exists() and not self.path.is_file()):
            raise AuditError(f"{self.path}: no file, so the audit cannot tell its own reports")
        if self.path.exists():
            try:
                data = json.loads(self.path.read_text())
            except (json.JSONDecodeError, UnicodeDecodeError) as error:
                raise AuditError(f"{self.path}: unreadable ({error}), so the audit cannot tell its own reports")
            if (not isinstance(data, dict) or data.get("library") != library or not isinstance(data.get("files"), dict)
                    or not all(isinstance(value, str) for value in data["files"].values())):
                raise AuditError(f"{self.path}: not the audit's list of reports of {library}")
            self.files = data["files"]
        self.library = library

    def key(self, path):
        return Path(path).relative_to(self.out).as_posix()

    def owns(self, path):
        path = Path(path)
        if path.is_symlink() or not path.is_file():
            return False
        return self.files.get(self.key(path)) == hashlib.sha256(path.read_bytes()).hexdigest()

    def expect(self, texts):
        """Enters the texts about to be written, {path: text}, and saves the list before any is written."""
        for path, text in texts.items():
            self.files[self.key(path)] = hashlib.sha256(text.encode()).hexdigest()
        self.save()

    def forget(self, path):
        self.files.pop(self.key(path), None)

    def save(self):
        self.out.mkdir(parents=True, exist_ok=True)
        self.path.write_text(json.dumps({"library": self.library, "files": dict(sorted(self.files.items()))},
                                        indent=1) + "\n")


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def ordered(findings):
    """Errors first, then warnings and notes, each in the order the checks gave them."""
    return sorted(findings, key=lambda finding: LEVELS.index(finding.severity))


def cell_report(result, library_name, template_path):
    lines = [f"{result.name} in {library_name} ({shown(template_path)})",
             f"checks run: {', '.join(result.run) or 'none'}",
             "could not run: " + ("none" if not result.errors else "")]
    lines += [f"  {check}: {why}" for check, why in result.errors.items()]
    counts = ", ".join(plural(result.count(level), level) for level in LEVELS)
    lines.append(f"findings: {counts}" if result.findings else "findings: none")
    lines += [f"  {finding.line()}" for finding in ordered(result.findings)]
    lines.append("not measured: " + ("none" if not result.unmeasured else ""))
    lines += [f"  {item.line()}" for item in result.unmeasured]
    lines += access_points(result)
    return "\n".join(lines) + "\n"


def access_points(result):
    """Each signal pin's access points in um, in each frame where the tracks fall differently."""
    access = result.access
    if access is None:
        return []
    if len(access.frames) == 1:
        lines = ["access points (um), alike in every flip:"]
    else:
        lines = [f"access points (um), in each of {len(access.frames)} placements where the tracks fall differently:"]
    for pin in access.pins:
        for frame, points in zip(access.frames, pin.points):
            where = "" if len(access.frames) == 1 else " " + "/".join(frame.labels)
            shown = " ".join(f"({x * result.dbu:.3f}, {y * result.dbu:.3f})" for x, y in points) or "none"
            lines.append(f"  {pin.name} on {'/'.join(pin.layers)}{where}: {len(points)}: {shown}")
    lines += [f"  {name}: not read, on neither li1 nor met1" for name in access.unread]
    if not access.pins and not access.unread:
        lines.append("  no signal pin")
    return lines


def wrap(items, indent="    "):
    return textwrap.fill(", ".join(items), width=110, initial_indent=indent, subsequent_indent=indent,
                         break_on_hyphens=False)


def short_label(edge):
    """L, R, L1, R1 for side edges (with the row of a cell of more than one), B and T for row edges."""
    words = edge.label.split()
    if edge.kind == "row":
        return words[0][0].upper()
    return words[0][0].upper() + (words[-1] if "row" in words else "")


def abutment_report(matrix, layers):
    """The profile counts, every failing pair and the table from cell to profile."""
    lines = ["", "Abutment profiles",
             "  Side profiles are each layer's shapes at a side edge of one row; row bands are each layer's "
             "shapes",
             "  at the bottom or top edge, against the mirrored row across the rail. Pairs clean by their strips "
             "need",
             "  no check (doc/audit.rst, section Abutment).",
             f"  {'edges':<10} {'layer':<8} {'profiles':>8}  {'pairs checked':>13}  {'pairs clean by strips':>21}  "
             f"{'pairs failing':>13}"]
    for (kind, rail, layer), numbers in matrix.numbers.items():
        failing = sum(1 for item in matrix.failing if (item.kind, item.rail, item.layer) == (kind, rail, layer))
        name = "side" if kind == "side" else f"row {rail}"
        lines.append(f"  {name:<10} {layer:<8} {len(numbers):>8}  {matrix.checked[(kind, rail, layer)]:>13}  "
                     f"{matrix.skipped[(kind, rail, layer)]:>21}  {failing:>13}")
    lines += ["", "Failing profile pairs"]
    if not matrix.failing:
        lines.append("  none")
    for item in matrix.failing:
        for kind in ("space", "width"):
            found = [violation for violation in item.found if violation.kind == kind]
            if not found:
                continue
            first = members_of(matrix, item, item.first)
            second = members_of(matrix, item, item.second)
            least = min(violation.distance for violation in found)
            lines.append(f"  {profile_name(item.kind, item.rail, item.layer, item.first)} "
                         f"({plural(len(first), 'edge')}, first {first[0].cell} {first[0].label}) against "
                         f"{profile_name(item.kind, item.rail, item.layer, item.second)} "
                         f"({plural(len(second), 'edge')}, first {second[0].cell} {second[0].label}): "
                         f"{kind} {round(least * matrix.dbu, 4)} um at {len(found)} "
                         f"{'place' if len(found) == 1 else 'places'}")

    # CELL TO PROFILE
    # One line a cell: each edge's profile number on every layer, in the order of the heading.
    lines += ["", "Profile of each edge: L and R side edges (row number where a cell has more), B and T the "
                  "bottom and top", f"  row bands; numbers in the order {', '.join(layers)}"]
    cells = {}
    for (kind, rail, layer, number), edges in matrix.members.items():
        for edge in edges:
            cells.setdefault(edge.cell, {}).setdefault(short_label(edge), {})[layer] = number
    for cell in sorted(cells):
        parts = [f"{label} " + ".".join(str(numbers[layer]) for layer in layers)
                 for label, numbers in cells[cell].items()]
        lines.append(f"  {cell} " + " ".join(parts))
    return lines


def library_report(results, library, inputs, checks, note="", selected=None, matrix=None, layers=(),
                   unmeasured=()):
    """inputs: [(label, shown path)]; selected: the cells named by --cells, or None for every cell;
    matrix: the abutment.Matrix of the cells audited, or None where abutment did not run; unmeasured: the
    rules not measured on the library as a whole."""
    lines = [f"Audit of {library}", ""]
    width = max(len(label) for label, _ in inputs)
    lines += [f"{label:<{width}}  {value}" for label, value in inputs]
    if note:
        lines += ["", textwrap.fill(f"Note: {note}", width=110)]
    everywhere = [check for check in checks if all(check in result.run for result in results)]
    lines += ["", f"{plural(len(results), 'cell')} audited by {', '.join(everywhere) or 'no check'}"]
    if selected is not None:
        lines += ["  only the cells given with --cells:", wrap(selected)]

    # COUNTS
    lines += ["", "Findings per check", f"  {'check':<8} " + " ".join(f"{level + 's':>8}" for level in LEVELS)
              + "  cells with an error  cells where it could not run"]
    for check in checks:
        counts = " ".join(f"{sum(result.count(level, check) for result in results):>8}" for level in LEVELS)
        cells = sum(1 for result in results if result.count("error", check))
        stopped = sum(1 for result in results if check in result.errors)
        lines.append(f"  {check:<8} {counts}  {cells:<19}  {stopped}")
    failed = [result for result in results if result.errors]
    lines.append(f"  could not run on {plural(len(failed), 'cell')}")
    on_cells = [item for result in results for item in result.unmeasured]
    lines.append(f"  rules not measured: {len(on_cells)} on "
                 f"{plural(sum(1 for result in results if result.unmeasured), 'cell')}"
                 + (f" and {len(unmeasured)} on the library" if unmeasured else ""))

    # FINDINGS BY KIND
    # Findings that agree in all but the cell are one entry, with the cells listed once.
    groups = {}
    for result in results:
        for finding in result.findings:
            key = (finding.severity, finding.check, finding.kind, finding.measured, finding.required, finding.rule)
            groups.setdefault(key, []).append(finding)
    listed = set()
    for level in LEVELS:
        lines += ["", f"Findings: {level}s"]
        order = sorted(((key, found) for key, found in groups.items() if key[0] == level),
                       key=lambda item: (item[0][1], item[0][2], -len(item[1]), item[0][3]))
        if not order:
            lines.append("  none")
        for (_, check, kind, measured, required, rule), found in order:
            if len(found) == 1:
                finding = found[0]
                lines.append(f"  {check}: {kind}: {finding.cell} at ({finding.x_um:g}, {finding.y_um:g}) um, "
                             f"{measured}, required {required} ({rule})")
            else:
                lines.append(f"  {check}: {kind}: {measured}, required {required} ({rule}), on {len(found)} cells")
                cells = tuple(sorted({finding.cell for finding in found}))
                lines.append("    the same cells as an entry above" if cells in listed else wrap(cells))
                listed.add(cells)

    # RULES NOT MEASURED
    lines += ["", "Rules not measured"]
    if not on_cells and not unmeasured:
        lines.append("  none")
    lines += [f"  (library) {item.line()}" for item in unmeasured]
    for result in results:
        for item in result.unmeasured:
            lines.append(f"  {result.name} {item.line()}")

    # CHECKS THAT COULD NOT RUN
    lines += ["", "Could not run"]
    if not failed:
        lines.append("  none")
    for result in failed:
        for check, why in result.errors.items():
            lines.append(f"  {result.name} {check}: {why}")
    if any(result.access is not None for result in results):
        lines += access_report(results)
    if matrix is not None:
        lines += abutment_report(matrix, layers)
    return "\n".join(lines) + "\n"


def access_report(results):
    """Signal pins by their least count of access points, and the cells whose tracks fall differently under
    flips or site offsets."""
    read = [result for result in results if result.access is not None]
    counts = [0, 0, 0]
    for result in read:
        for pin in result.access.pins:
            counts[min(len(pin.least()[1]), 2)] += 1
    unread = sum(len(result.access.unread) for result in read)
    uneven = sorted(result.name for result in read if len(result.access.frames) > 1)
    lines = ["", "Access",
             "  Signal pins by their access points, in the placement with the fewest where the tracks fall",
             "  differently under flips or site offsets:",
             f"  {'points':<12} {'pins':>6}"]
    lines += [f"  {label:<12} {count:>6}" for label, count in zip(("0", "1", "2 or more"), counts)]
    lines.append(f"  {'not read':<12} {unread:>6}  (on neither li1 nor met1)")
    if uneven:
        lines.append(f"  The li1 x or met1 y tracks fall differently under flips or site offsets in "
                     f"{plural(len(uneven), 'cell')}:")
        lines.append(wrap(uneven))
    else:
        lines.append(f"  The li1 x and met1 y tracks fall alike in every flip, site and row of the "
                     f"{plural(len(read), 'cell')} read.")
    return lines
