import os
import textwrap
from pathlib import Path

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


def cell_report(result, library_name, template_path):
    lines = [f"{result.name} in {library_name} ({shown(template_path)})",
             f"checks run: {', '.join(result.run) or 'none'}",
             "could not run: " + ("none" if not result.errors else "")]
    lines += [f"  {check}: {why}" for check, why in result.errors.items()]
    lines.append(f"findings: {len(result.findings) or 'none'}")
    lines += [f"  {finding.line()}" for finding in result.findings]
    return "\n".join(lines) + "\n"


def wrap(items, indent="    "):
    return textwrap.fill(", ".join(items), width=110, initial_indent=indent, subsequent_indent=indent,
                         break_on_hyphens=False)


def library_report(results, library, inputs, checks, note=""):
    """inputs: [(label, shown path)]."""
    lines = [f"Audit of {library}", ""]
    width = max(len(label) for label, _ in inputs)
    lines += [f"{label:<{width}}  {value}" for label, value in inputs]
    if note:
        lines += ["", textwrap.fill(f"Note: {note}", width=110)]
    lines += ["", f"{len(results)} cells audited by {', '.join(checks)}"]

    # COUNTS
    lines += ["", "Findings per check"]
    for check in checks:
        found = [finding for result in results for finding in result.findings if finding.check == check]
        cells = {finding.cell for finding in found}
        lines.append(f"  {check:<8} {len(found)} findings on {len(cells)} cells")
    failed = [result for result in results if result.errors]
    lines.append(f"  could not run on {len(failed)} cells")

    # FINDINGS BY KIND
    # Findings that agree in all but the cell are one entry, with the cells listed once.
    groups = {}
    for result in results:
        for finding in result.findings:
            key = (finding.check, finding.kind, finding.measured, finding.required, finding.rule)
            groups.setdefault(key, []).append(finding)
    lines += ["", "Findings"]
    if not groups:
        lines.append("  none")
    order = sorted(groups.items(), key=lambda item: (item[0][0], item[0][1], -len(item[1]), item[0][2]))
    listed = set()
    for (check, kind, measured, required, rule), found in order:
        if len(found) == 1:
            finding = found[0]
            lines.append(f"  {check}: {kind}: {finding.cell} at ({finding.x_um:g}, {finding.y_um:g}) um, {measured}, "
                         f"required {required} ({rule})")
        else:
            lines.append(f"  {check}: {kind}: {measured}, required {required} ({rule}), on {len(found)} cells")
            cells = tuple(sorted({finding.cell for finding in found}))
            lines.append("    the same cells as an entry above" if cells in listed else wrap(cells))
            listed.add(cells)

    # CHECKS THAT COULD NOT RUN
    lines += ["", "Could not run"]
    if not failed:
        lines.append("  none")
    for result in failed:
        for check, why in result.errors.items():
            lines.append(f"  {result.name} {check}: {why}")
    return "\n".join(lines) + "\n"
