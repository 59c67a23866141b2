from subcell_audit.checks import CheckError, Finding, um
from subcell_audit.checks.edges import SIDES, column, cover, frame
from subcell_audit.library import AuditError
from subcell_audit.template import IMPLANTS

NAME = "implants"


def allowed(cell, profile, measured):
    """True where every implant's intervals match the profile's in number, each end within its range."""
    for implant in IMPLANTS:
        intervals, ends = measured[implant], profile.layers[implant]
        if len(intervals) != len(ends):
            return False
        for (bottom, top), (bottom_range, top_range) in zip(intervals, ends):
            for value, (least, most) in ((bottom, bottom_range), (top, top_range)):
                if not cell.dbu_of(least) <= value <= cell.dbu_of(most):
                    return False
    return True


def words(cell, measured):
    return "; ".join(f"{implant} " + (", ".join(f"{um(cell, bottom)} to {um(cell, top)}"
                                               for bottom, top in measured[implant]) or "none")
                     for implant in IMPLANTS)


def run(cell, template):
    box, _, rows = frame(cell, template)
    regions = {implant: cell.region(template.layers[implant].drawing) for implant in IMPLANTS}
    names = ", ".join(profile.name for profile in template.implant_profiles)
    found = []
    for row in rows:
        for side in SIDES:
            measured = {implant: cover(region, box, side, row) for implant, region in regions.items()}
            try:
                match = any(allowed(cell, profile, measured) for profile in template.implant_profiles)
            except AuditError as error:
                raise CheckError(str(error)) from None
            if not match:
                found.append(Finding(NAME, "implant profile at a side edge outside the allowed set", cell.name,
                                     "implants.profile", um(cell, column(box, side)[0]), um(cell, row.bottom),
                                     f"{side} edge of row {row.index}, y in um of a row of orientation N: "
                                     + words(cell, measured), f"one of the template's profiles ({names})"))
    return found
