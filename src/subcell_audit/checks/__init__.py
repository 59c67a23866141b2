from dataclasses import dataclass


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

    def line(self):
        return (f"{self.check} {self.kind}: at ({self.x_um:.3f}, {self.y_um:.3f}) um, {self.measured}, "
                f"required {self.required} ({self.rule})")


class CheckError(Exception):
    """A check that could not run on a cell."""


def um(cell, value):
    return round(value * cell.dbu, 4)
