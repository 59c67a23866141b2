import pytest

from subcell_audit.audit import CHECKS, abut, audit_cell, missing_taps
from subcell_audit.library import AuditError, Library
from subcell_audit.template import TemplateError, load_template

_TEMPLATE = pytest.StashKey()
_RESULTS = pytest.StashKey()
_PAIRED = pytest.StashKey()


def pytest_addoption(parser):
    group = parser.getgroup("subcell-audit", "audit of a standard-cell library against its template")
    group.addoption("--audit-template",
                    help="template file (templates/LIB.toml), collected with one test per cell and check")
    group.addoption("--audit-gds", action="append", help="GDS file or pattern, in place of the template's")
    group.addoption("--audit-lef", action="append", help="LEF file or pattern, in place of the template's")
    group.addoption("--audit-fail-on", choices=("error", "warning"), default="error",
                    help="least severity of a finding that fails its test (default error)")


class AuditFailure(Exception):
    pass


class AuditItem(pytest.Item):
    def __init__(self, *, library, cell, check, **kwargs):
        super().__init__(**kwargs)
        self.library = library
        self.cell = cell
        self.check = check

    def runtest(self):
        results = self.config.stash[_RESULTS]
        if self.check in ("implants", "abutment") and not self.config.stash[_PAIRED]:
            # Abutment pairs every cell's edges, and grades an implant profile outside the template's set by
            # its pairs, so every cell is audited before the first item of either.
            for cell in self.library.cells:
                if cell not in results:
                    results[cell] = audit_cell(self.library, cell)
            abut([results[cell] for cell in self.library.cells], self.library.template)
            self.config.stash[_PAIRED] = True
        if self.cell not in results:
            results[self.cell] = audit_cell(self.library, self.cell)
        result = results[self.cell]
        if self.check in result.errors:
            raise AuditFailure(f"{self.check} could not run on {self.cell}: {result.errors[self.check]}")
        found = result.failures(self.config.getoption("audit_fail_on"), self.check)
        if found:
            raise AuditFailure("\n".join(found))
        for finding in result.findings:
            if finding.check == self.check:
                self.user_properties.append(("finding", finding.line()))

    def repr_failure(self, excinfo):
        if isinstance(excinfo.value, AuditFailure):
            return str(excinfo.value)
        return super().repr_failure(excinfo)

    def reportinfo(self):
        return self.path, None, f"audit {self.cell} {self.check}"


class LibraryItem(AuditItem):
    """The taps rule over the library: a tap cell of the template that the library lacks is a rule not
    measured, which fails as on a cell."""

    def runtest(self):
        missing = missing_taps(self.library)
        if missing:
            raise AuditFailure("\n".join(f"not measured {item.line()}" for item in missing))

    def reportinfo(self):
        return self.path, None, f"audit {self.library.template.library} {self.check}"


class TemplateFile(pytest.File):
    """The template, as the collector of the audit's items."""

    library = None

    def collect(self):
        name = self.library.template.library
        for cell in self.library.cells:
            for check in CHECKS:
                yield self.item(AuditItem, f"audit[{name}-{cell}-{check}]", cell, check)
        yield self.item(LibraryItem, f"audit[{name}-library-taps]", None, "taps")

    def item(self, kind, name, cell, check):
        # Give the node ID as text, which pytest 9.2 parses into the same parts as the IDs that --lf reads back
        # from its cache. The ID that pytest builds from the name alone keeps "[...]" in the name, and --lf
        # then skips a failed item (pytest's open issue "--last-failed can silently skip failing custom items
        # with brackets in their names").
        return kind.from_parent(self, name=name, nodeid=f"{self.nodeid}::{name}", library=self.library, cell=cell,
                                check=check)


def named_path(config, argument):
    return (config.invocation_params.dir / str(argument).split("::", 1)[0]).resolve()


def pytest_configure(config):
    option = config.getoption("audit_template")
    if not option:
        return
    template = named_path(config, option)
    if not template.is_file():
        raise pytest.UsageError(f"subcell-audit: {option}: no such template")
    config.stash[_TEMPLATE] = template

    # Add the template to config.args, the paths that pytest collects, once pytest has taken them from the
    # command line, testpaths or the working folder. A path added before that would replace testpaths. pytest
    # drops a path that lies inside a folder already collected, so a template there is collected once.
    if not any(named_path(config, argument) == template for argument in config.args):
        config.args.append(str(template))


def pytest_collect_file(file_path, parent):
    template = parent.config.stash.get(_TEMPLATE, None)
    if template is not None and file_path.resolve() == template:
        return TemplateFile.from_parent(parent, path=file_path)


@pytest.hookimpl(tryfirst=True)
def pytest_make_collect_report(collector):
    if not isinstance(collector, TemplateFile):
        return None

    # Load the library here rather than in collect(), which pytest runs under its own error handling, so
    # that a refused template stops the run as a usage error (exit 4) and not as a collection error.
    config = collector.config
    try:
        template = load_template(config.getoption("audit_template"))
        library = Library(template, config.getoption("audit_gds"), config.getoption("audit_lef"),
                          ("--audit-gds", "--audit-lef"))
        library.check_template()
    except (TemplateError, AuditError) as error:
        raise pytest.UsageError(f"subcell-audit: {error}") from None
    collector.library = library
    config.stash[_RESULTS] = {}
    config.stash[_PAIRED] = False
    return None
