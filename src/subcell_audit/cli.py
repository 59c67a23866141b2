import argparse
import sys
from pathlib import Path

from subcell_audit.audit import CHECKS, abut, audit, cores, missing_taps
from subcell_audit.checks import LEVELS
from subcell_audit.library import AuditError, Library
from subcell_audit.report import Written, cell_report, library_report, plural, shown
from subcell_audit.template import ABUTMENT_LAYERS, TemplateError, load_template


def parser():
    parser = argparse.ArgumentParser(prog="subcell-audit",
                                     description="Audit a SKY130 standard-cell library against its template.")
    parser.add_argument("--template", required=True, help="templates/LIB.toml")
    parser.add_argument("--gds", nargs="+", help="GDS files, in place of the template's")
    parser.add_argument("--lef", nargs="+", help="LEF files, in place of the template's")
    parser.add_argument("--cells", nargs="+", help="cells to audit (default: every LEF macro)")
    parser.add_argument("--jobs", type=int, default=1, help="worker processes (default 1)")
    parser.add_argument("--survey", action="store_true", help="findings are reported, and exit 0")
    parser.add_argument("--fail-on", choices=("error", "warning"), default="error",
                        help="least severity that gives exit 1 without --survey (default error)")
    parser.add_argument("--out", default="build/audit", help="report folder (default build/audit)")
    return parser


def report_paths(out, library, names):
    """(folder of cell reports, library report, {cell: its report}, Written), refused where a path holds a file
    that the audit did not write, or where a cell's name would put its report outside the folder."""
    folder = out / library
    summary = out / f"{library}.txt"
    for path in (out, folder):
        if path.exists() and not path.is_dir():
            raise AuditError(f"{path}: no folder, so no report is written there")
    written = Written(out, library)
    reports = {}
    for name in names:
        if Path(f"{name}.txt").name != f"{name}.txt":
            raise AuditError(f"cell {name}: its name cannot name a report file in {folder}")
        reports[name] = folder / f"{name}.txt"
    for path in [summary, *reports.values()]:
        if (path.exists() or path.is_symlink()) and not written.owns(path):
            raise AuditError(f"{path}: a file that the audit did not write, or changed since, which it will not "
                             "overwrite")
    return folder, summary, reports, written


def main(argv=None):
    args = parser().parse_args(argv)
    if args.jobs < 1:
        print("subcell-audit: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        template = load_template(args.template)
        library = Library(template, args.gds, args.lef)
        library.check_template()
        names = args.cells or library.cells
        for name in names:
            library.require(name)
        out = Path(args.out)
        folder, summary, reports, written = report_paths(out, template.library, names)
    except (TemplateError, AuditError) as error:
        print(f"subcell-audit: {error}", file=sys.stderr)
        return 2

    step = max(1, len(names) // 10)

    def progress(done, total):
        if done == total or done % step == 0:
            print(f"subcell-audit: {template.library} {done} of {total} cells", file=sys.stderr, flush=True)

    try:
        results = audit(template, names, args.gds, args.lef, min(args.jobs, cores()), progress,
                        library if args.jobs <= 1 else None)
    except (TemplateError, AuditError) as error:
        print(f"subcell-audit: {error}", file=sys.stderr)
        return 2
    matrix = abut(results, template)

    # REPORTS
    # A run without --cells deletes the reports of cells no longer audited, and only those that the audit
    # wrote for this library and nobody changed since.
    texts = {reports[result.name]: cell_report(result, template.library, template.path) for result in results}
    missing = missing_taps(library)
    inputs = [("template", shown(template.path))]
    inputs += [("gds", shown(path)) for path in library.gds_files]
    inputs += [("lef", shown(path)) for path in library.lef_files]
    taps = [name + (" (not in the library)" if library.lacks(name) else "" if name in names else " (not audited)")
            for name in template.tap_cells]
    inputs.append(("tap cells", ", ".join(taps) or "none in the template"))
    if library.undrawn:
        inputs.append(("not drawn", ", ".join(library.undrawn) + ", optional layers that no cell of the GDS draws"))
    if library.unmatched:
        inputs.append(("not audited", f"{plural(len(library.unmatched), 'GDS cell')} with no LEF macro: "
                                      + ", ".join(library.unmatched)))
    texts[summary] = library_report(results, template.library, inputs, list(CHECKS), template.note,
                                    sorted(names) if args.cells else None, matrix, ABUTMENT_LAYERS, missing)
    stale = [] if args.cells else [old for old in sorted(folder.glob("*.txt"))
                                   if old not in texts and written.owns(old)]
    written.expect(texts)
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    for old in stale:
        old.unlink()
        written.forget(old)
    written.save()

    failed = [result for result in results if result.errors]
    counts = ", ".join(plural(sum(result.count(level) for result in results), level) for level in LEVELS)
    for result in failed:
        for check, why in result.errors.items():
            print(f"subcell-audit: {result.name}: {check} could not run: {why}", file=sys.stderr)
    print(f"subcell-audit: {template.library}: {plural(len(results), 'cell')}, {counts}, "
          f"{plural(len(failed), 'cell')} where a check could not run; report {summary}", file=sys.stderr)
    if failed:
        return 2
    blocking = [(template.library, f"not measured {item.line()}") for item in missing]
    blocking += [(result.name, line) for result in results for line in result.failures(args.fail_on)]
    if blocking and not args.survey:
        for name, line in blocking:
            print(f"{name}: {line}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
