#!/usr/bin/env python3
import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

RUN = Path("sky130hs") / "subcell_demo" / "base"


class ReportError(Exception):
    pass


def read_json(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing, so the flow did not finish")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def figure(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path}: no {key}")
    return metrics[key]


def cell_counts(def_path):
    """Instances per master, from the COMPONENTS section of the final DEF."""
    if not def_path.is_file():
        raise ReportError(f"{def_path}: missing")
    text = def_path.read_text()
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise ReportError(f"{def_path}: no COMPONENTS section")
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(2), re.M)
    if len(masters) != int(section.group(1)):
        raise ReportError(f"{def_path}: {len(masters)} components read of {section.group(1)}")
    return Counter(masters)


def summary(work):
    work = Path(work)
    final = read_json(work / "logs" / RUN / "6_report.json")
    route = read_json(work / "logs" / RUN / "5_2_route.json")
    final_path = work / "logs" / RUN / "6_report.json"
    counts = cell_counts(work / "results" / RUN / "6_final.def")
    lines = [
        f"die area (um2)               {figure(final, 'finish__design__die__area', final_path):.1f}",
        f"core area (um2)              {figure(final, 'finish__design__core__area', final_path):.1f}",
        f"cell area (um2)              {figure(final, 'finish__design__instance__area__stdcell', final_path):.1f}",
        f"utilisation (%)              {100 * figure(final, 'finish__design__instance__utilization', final_path):.1f}",
        f"worst setup slack, vclk (ns) {figure(final, 'finish__timing__setup__ws', final_path):.3f}",
        f"worst hold slack, vclk (ns)  {figure(final, 'finish__timing__hold__ws', final_path):.3f}",
        f"detailed-route DRC count     {figure(route, 'detailedroute__route__drc_errors', work / 'logs' / RUN / '5_2_route.json')}",
    ]
    lines += [f"cells {master:<23}{count}" for master, count in sorted(counts.items())]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the finished subcell_demo run.")
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        text = summary(args.work)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    (args.work / "report.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
