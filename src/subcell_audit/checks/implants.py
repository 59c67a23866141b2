from itertools import product

from subcell_audit.checks import CheckError, Finding, um
from subcell_audit.checks.edges import SIDES, cover, edge_x, frame
from subcell_audit.library import AuditError
from subcell_audit.template import IMPLANTS

NAME = "implants"
OUTSIDE = "implant profile at a side edge outside the allowed set"
CLEAN = "implant profile at a side edge outside the allowed set, clean beside every cell audited"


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


# NEAREST PROFILE
# Intervals are (bottom, top) in database units, sorted and apart.

def minus(intervals, cut):
    """The parts of intervals that cut leaves uncovered."""
    found = []
    for bottom, top in intervals:
        at = bottom
        for low, high in cut:
            if high <= at or low >= top:
                continue
            if low > at:
                found.append((at, low))
            at = max(at, high)
        if at < top:
            found.append((at, top))
    return found


def length(intervals):
    return sum(top - bottom for bottom, top in intervals)


def merged(intervals):
    found = []
    for bottom, top in sorted(intervals):
        if found and bottom <= found[-1][1]:
            found[-1] = (found[-1][0], max(found[-1][1], top))
        elif top > bottom:
            found.append((bottom, top))
    return found


def closest(cell, ends, intervals):
    """The profile's intervals for one implant, each ranged end set where the intervals differ least from the
    measured ones: at an end of the range or at a measured end within it."""
    options = []
    for least, most in (end for interval in ends for end in interval):
        low, high = cell.dbu_of(least), cell.dbu_of(most)
        inside = {value for interval in intervals for value in interval if low <= value <= high}
        options.append(sorted({low, high} | inside))
    best = None
    for values in product(*options):
        chosen = merged(zip(values[0::2], values[1::2]))
        differ = length(minus(intervals, chosen)) + length(minus(chosen, intervals))
        if best is None or differ < best[0]:
            best = (differ, chosen)
    return best


def nearest(cell, profiles, measured):
    """(profile, {implant: (lacking, added)}) of the profile whose intervals differ least in length from the
    measured ones, summed over the implants; on a tie, the first of the template. lacking: what the profile
    covers and the edge does not; added: the reverse."""
    best = None
    for profile in profiles:
        total, differences = 0, {}
        for implant in IMPLANTS:
            differ, chosen = closest(cell, profile.layers[implant], measured[implant])
            total += differ
            differences[implant] = (minus(chosen, measured[implant]), minus(measured[implant], chosen))
        if best is None or total < best[0]:
            best = (total, profile, differences)
    return best[1], best[2]


def show(cell, intervals):
    return ", ".join(f"{um(cell, bottom)} to {um(cell, top)}" for bottom, top in intervals)


def departure(cell, profile, differences):
    parts = []
    for implant in IMPLANTS:
        lacking, added = differences[implant]
        if lacking:
            parts.append(f"lacks {implant} from {show(cell, lacking)}")
        if added:
            parts.append(f"adds {implant} from {show(cell, added)}")
    if not parts:
        return f"the nearest allowed profile, {profile.name}, covers the same heights in another number of intervals"
    return f"against the nearest allowed profile, {profile.name}, it " + " and ".join(parts)


def words(cell, measured):
    return "; ".join(f"{implant} " + (show(cell, measured[implant]) or "none") for implant in IMPLANTS)


def run(cell, template):
    box, _, rows = frame(cell, template)
    regions = {implant: cell.region(template.layers[implant].drawing) for implant in IMPLANTS}
    names = ", ".join(profile.name for profile in template.implant_profiles)
    found = []
    for row in rows:
        for side in SIDES:
            measured = {implant: cover(region, box, side, row) for implant, region in regions.items()}
            try:
                if any(allowed(cell, profile, measured) for profile in template.implant_profiles):
                    continue
                profile, differences = nearest(cell, template.implant_profiles, measured)
            except AuditError as error:
                raise CheckError(str(error)) from None
            found.append(Finding(NAME, OUTSIDE, cell.name, "implants.profile", um(cell, edge_x(box, side)),
                                 um(cell, row.bottom),
                                 f"{side} edge of row {row.index}, heights in um as in a row of orientation N: "
                                 f"{words(cell, measured)}; {departure(cell, profile, differences)}",
                                 f"one of the template's profiles ({names})", (side, row.index)))
    return found
