import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from char.liberty import LibertyError, write_liberty
from char.measure import MeasureError
from char.plan import ROOT, PlanError, corners, load_library, make_cell
from char.simulate import CharError, Run
from char.verilog import VerilogError, write_verilog


def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: no such LEF")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not size:
        raise PlanError(f"{path}: no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 4)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char", description="Characterise the library in ngspice.")
    parser.add_argument("--cells", nargs="*", help="default: every cell of char/library.toml")
    parser.add_argument("--corners", nargs="*", help="default: every corner of the specification")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--runs", default="build/char", help="one folder a cell and corner")
    parser.add_argument("--lib", default="build/lib", help="Liberty output folder; '' writes none")
    parser.add_argument("--verilog", default="build/verilog", help="Verilog output folder; '' writes none")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        library = load_library()
        table = {**library["cells"], **library.get("peers", {})}
        names = args.cells or list(library["cells"])
        unknown = [name for name in names if name not in table]
        if unknown:
            raise PlanError(f"unknown cell {unknown[0]}")
        all_corners = corners()
        chosen = args.corners or list(all_corners)
        missing = [name for name in chosen if name not in all_corners]
        if missing:
            raise PlanError(f"unknown corner {missing[0]}")
        peers = [name for name in names if name in library.get("peers", {})]
        if peers and (args.lib or args.verilog):
            raise PlanError(f"{peers[0]} is characterised for comparison only: give --lib '' --verilog ''")
        if args.verilog and "tt" not in chosen:
            raise PlanError("Verilog takes its delays from tt: characterise tt too, or give --verilog ''")
        cells = [make_cell(name, table[name], args.netlists.format(cell=name)) for name in names]
    except PlanError as error:
        print(f"char: {error}", file=sys.stderr)
        return 2

    # SIMULATION
    # Most cases first, so that the last job to start is a short one
    jobs = sorted(((cell, all_corners[name]) for name in chosen for cell in cells if cell.has_logic),
                  key=lambda job: -len(job[0].cases()))
    results = {}
    started = time.monotonic()

    def one(cell, corner):
        run = Run(cell, corner, Path(args.runs) / corner.name / cell.name, library["grid"]["slews_ns"],
                  library["grid"]["loads_pf"])
        result = run.run()
        (Path(args.runs) / corner.name / f"{cell.name}.json").write_text(json.dumps(result, indent=1) + "\n")
        return result

    failed = False
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(one, cell, corner): (cell, corner) for cell, corner in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            cell, corner = futures[future]
            try:
                results[(cell.name, corner.name)] = future.result()
                print(f"char: {cell.name} at {corner.name} in {results[(cell.name, corner.name)]['ngspice_s']:.0f} s "
                      f"({done} of {len(jobs)}, {time.monotonic() - started:.0f} s)", file=sys.stderr, flush=True)
            except (CharError, PlanError) as error:
                failed = True
                print(f"char: {cell.name} at {corner.name} failed: {error}", file=sys.stderr, flush=True)
    if failed:
        return 1

    # VIEWS
    try:
        if args.lib:
            areas = {cell.name: lef_area(ROOT / "lef" / f"{cell.name}.lef") for cell in cells}
            for name in chosen:
                corner = all_corners[name]
                path = Path(args.lib) / Path(corner.lib).name
                write_liberty(path, corner, cells, {cell.name: results.get((cell.name, name)) for cell in cells},
                              areas, library["grid"])
                print(f"char: wrote {path}", file=sys.stderr)
        if args.verilog:
            typical = Path(args.lib) / Path(all_corners["tt"].lib).name
            for cell in cells:
                write_verilog(Path(args.verilog) / f"{cell.name}.v", Path("cells") / cell.name / f"{cell.name}.v",
                              typical, cell.name)
            print(f"char: wrote {len(cells)} Verilog models in {args.verilog}", file=sys.stderr)
    except (LibertyError, VerilogError, PlanError, MeasureError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
