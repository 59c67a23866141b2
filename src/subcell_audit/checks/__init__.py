from dataclasses import dataclass, field

# SEVERITY OF EACH KIND
# doc/audit.rst gives the same table with the reason for each row; tests hold the two equal.
SEVERITIES = {
    "grid": {
        "vertex off the manufacturing grid on a mask layer": "error",
        "vertex off the manufacturing grid on a marker layer": "warning",
        "boundary layers disagree": "warning",
        "origin is not (0, 0)": "error",
        "width is no whole number of sites": "error",
        "height is no whole number of rows": "error",
        "LEF SIZE differs from the boundary": "error",
        "LEF ORIGIN is not (0, 0)": "error",
    },
    "rails": {
        "missing li1 rail": "error",
        "missing met1 rail": "error",
        "short li1 rail": "error",
        "short met1 rail": "error",
        "short li1 rail at an inner row edge": "warning",
        "inner li1 rail open at a side edge": "error",
        "narrow li1 rail": "error",
        "narrow met1 rail": "error",
        "misplaced li1 rail": "error",
        "misplaced met1 rail": "error",
    },
    "lefgds": {
        "LEF pin with no label in the GDS": "error",
        "pin labelled only in a child cell": "error",
        "GDS label with no LEF pin": "error",
        "pin on layers that the audit does not trace": "note",
        "two pins on one net": "error",
        "two supply pins of one use on one net": "warning",
        "two pins joined through poly": "error",
        "two pins joined through poly.short": "note",
        "isolated gate": "error",
        "LEF pin shape over no drawn metal": "error",
        "LEF pin shape over metal of an unlabelled net": "error",
        "LEF pin shape joined to its net through poly": "note",
        "LEF pin shape joined to its net through poly on an output": "warning",
        "pin metal under OBS": "error",
        "second piece of the pin's net in OBS": "note",
        "pin shape that no metal of the LEF pin reaches": "error",
        "pin shape joined to its LEF pin through poly": "note",
        "pin shape joined to its LEF pin through poly on an output": "warning",
        "met1 pin over its li1 pin shape through an mcon": "note",
        "pin shape outside the LEF pin, joined to it through metal": "note",
        "metal under neither PIN nor OBS": "error",
    },
    "wells": {
        "no nwell": "error",
        "nwell gap at a side edge": "error",
        "nwell below the band at a side edge": "error",
        "pfet outside nwell": "error",
        "nfet inside nwell": "error",
    },
    "implants": {
        "implant profile at a side edge outside the allowed set": "error",
        "implant profile at a side edge outside the allowed set, clean beside every cell audited": "warning",
    },
    "taps": {
        "tap cell without an n-tap in nwell": "error",
        "tap cell without a p-tap outside nwell": "error",
        "n-tap not contacted to its rail": "error",
        "p-tap not contacted to its rail": "error",
    },
    "abutment": {
        "shape past an edge farther than the template's reach": "error",
        "gap or notch across a side edge narrower than the spacing rule": "error",
        "width across a side edge narrower than the width rule": "error",
        "gap or notch across a row edge narrower than the spacing rule": "error",
        "width across a row edge narrower than the width rule": "error",
    },
    "access": {
        "signal pin with no on-track access point": "error",
        "signal pin with one on-track access point only": "warning",
    },
}
LEVELS = ("error", "warning", "note")


def failing(least):
    """The severities that fail a run whose least failing severity is least ('error' or 'warning')."""
    return LEVELS[:LEVELS.index(least) + 1]


@dataclass(frozen=True)
class Finding:
    check: str
    kind: str                 # what was found, the same words on every cell
    cell: str
    rule: str                 # the template key or kit rule that sets the requirement
    x_um: float
    y_um: float
    measured: str
    required: str
    edge: tuple = field(default=(), compare=False)   # (side, row) of a side-edge finding

    def __post_init__(self):
        if self.kind not in SEVERITIES.get(self.check, {}):
            raise ValueError(f"{self.check}: no severity for the kind {self.kind!r}")

    @property
    def severity(self):
        return SEVERITIES[self.check][self.kind]

    def line(self):
        return (f"{self.severity} {self.check}: {self.kind}, at ({self.x_um:.3f}, {self.y_um:.3f}) um, "
                f"{self.measured}, required {self.required} ({self.rule})")


@dataclass(frozen=True)
class Unmeasured:
    """A rule that a check could not measure on one part of a cell, with the reason."""
    check: str
    what: str
    why: str

    def line(self):
        return f"{self.check}: {self.what}: {self.why}"


class CheckError(Exception):
    """A check that could not run on a cell."""


def um(cell, value):
    return round(value * cell.dbu, 4)
