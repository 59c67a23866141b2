import os
import sys
from dataclasses import dataclass, field, replace
from multiprocessing import get_context

from subcell_audit.checks import (CheckError, Unmeasured, abutment, access, failing, grid, implants, lefgds, rails, taps,
                                  wells)
from subcell_audit.library import AuditError, Library
from subcell_audit.template import IMPLANTS

# Each check but abutment runs on one cell. Abutment reads the edge profiles of one cell here and pairs them
# over the library in abut(). Access keeps each pin's points for the reports.
CHECKS = {"grid": grid.run, "rails": rails.run, "lefgds": lefgds.run, "wells": wells.run,
          "implants": implants.run, "taps": taps.run, "abutment": abutment.profiles, "access": access.cell_access}


@dataclass
class CellResult:
    name: str
    run: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    unmeasured: list = field(default_factory=list)
    errors: dict = field(default_factory=dict)     # check -> why it could not run
    edges: list = field(default_factory=list)      # abutment.Edge of the cell's edges
    access: object = None                          # access.CellAccess
    dbu: float = 0.0

    def count(self, severity, check=None):
        return sum(1 for finding in self.findings
                   if finding.severity == severity and (check is None or finding.check == check))

    def failures(self, least, check=None):
        """Lines of the findings at or above the severity least, and of every rule not measured, which fails
        a run as an error does."""
        lines = [finding.line() for finding in self.findings
                 if finding.severity in failing(least) and (check is None or finding.check == check)]
        return lines + [f"not measured {item.line()}" for item in self.unmeasured
                        if check is None or item.check == check]


def audit_cell(library, name, checks=tuple(CHECKS)):
    result = CellResult(name)
    try:
        cell = library.cell(name)
    except AuditError as error:
        result.errors = {check: str(error) for check in checks}
        return result
    result.dbu = cell.dbu
    for check in checks:
        try:
            if check == "abutment":
                result.edges, found = abutment.profiles(cell, library.template)
                result.findings += found
                result.run.append(check)
                continue
            items = CHECKS[check](cell, library.template)
            if check == "access":
                result.access, items = items
            for item in items:
                (result.unmeasured if isinstance(item, Unmeasured) else result.findings).append(item)
            result.run.append(check)
        except (CheckError, AuditError) as error:
            result.errors[check] = str(error)
        except RuntimeError as error:
            result.errors[check] = f"klayout: {str(error).splitlines()[0]}"
    return result


# WORKERS
# Each worker process reads the library once and audits the cells that it is given.
_library = None


def _start(template, gds, lef):
    global _library
    _library = Library(template, gds, lef)


def _one(name):
    return audit_cell(_library, name)


def abut(results, template):
    """Pairs the edge profiles of every cell whose profiles were read, adds the abutment findings to their
    results, and gives the abutment.Matrix; None where no cell has profiles. A check that cannot run marks
    abutment as not run on every cell."""
    ready = [result for result in results if "abutment" in result.run]
    if not ready:
        return None
    units = {result.dbu for result in ready}
    try:
        if len(units) != 1:
            raise CheckError("the cells' GDS files differ in database unit: "
                             + ", ".join(str(unit) for unit in sorted(units)))
        dbu = units.pop()
        matrix = abutment.pair([edge for result in ready for edge in result.edges], template, dbu)
        found = abutment.findings(matrix, template, dbu)
    except (CheckError, AuditError, RuntimeError) as error:
        why = f"klayout: {str(error).splitlines()[0]}" if isinstance(error, RuntimeError) else str(error)
        for result in ready:
            result.run.remove("abutment")
            result.errors["abutment"] = why
        return None
    for result in ready:
        result.findings += found.get(result.name, [])
    regrade(ready, matrix)
    return matrix


def regrade(results, matrix):
    """An implant profile outside the template's set is a warning on an edge whose implants pass the abutment
    check beside every cell audited, and stays an error where they fail beside one."""
    failing = set()
    for item in matrix.failing:
        if item.kind == "side" and item.layer in IMPLANTS:
            for number in (item.first, item.second):
                failing |= {(edge.cell, edge.side, edge.row) for edge in abutment.members_of(matrix, item, number)}
    for result in results:
        for index, finding in enumerate(result.findings):
            if finding.check != "implants" or finding.kind != implants.OUTSIDE:
                continue
            if (finding.cell, *finding.edge) in failing:
                result.findings[index] = replace(finding, measured=finding.measured + "; its implants fail the "
                                                 "abutment check beside a cell audited")
            else:
                result.findings[index] = replace(finding, kind=implants.CLEAN, measured=finding.measured
                                                 + "; its implants pass the abutment check beside "
                                                 "every cell audited, in every flip")


def audit(template, names, gds=None, lef=None, jobs=1, progress=None, library=None):
    """CellResults in the order of names, before abut()."""
    if jobs <= 1 or len(names) < 2:
        library = library or Library(template, gds, lef)
        results = []
        for count, name in enumerate(names, 1):
            results.append(audit_cell(library, name))
            if progress:
                progress(count, len(names))
        return results
    results = {}
    context = get_context("fork" if sys.platform.startswith("linux") else "spawn")
    with context.Pool(jobs, initializer=_start, initargs=(template, gds, lef)) as pool:
        chunk = max(1, len(names) // (jobs * 8))
        for count, result in enumerate(pool.imap_unordered(_one, names, chunksize=chunk), 1):
            results[result.name] = result
            if progress:
                progress(count, len(names))
    return [results[name] for name in names]


def missing_taps(library):
    """A rule not measured for each tap cell of the template that the library lacks, so that the taps rule
    is never passed on a library where it was not measured."""
    return [Unmeasured("taps", f"tap cell {name}", f"no {' and no '.join(library.lacks(name))} of that name")
            for name in library.template.tap_cells if library.lacks(name)]


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
