"""Runs the PGA's CACE datasheet on one chunk of the grid and writes the chunk's figures as a results table."""
import argparse
import csv
import io
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "pga"))

import figures  # noqa: E402
import stability  # noqa: E402
from ganlay import tech  # noqa: E402

DATASHEET = ROOT / "blocks" / "pga" / "cace" / "pga.yaml"
RESULTS = ROOT / "blocks" / "pga" / "cace" / "results"
WORK = ROOT / "build" / "cace"
SCHEMATIC = ROOT / "build" / "pga" / "pga.spice"
EXTRACTED = ROOT / "build" / "extracted" / "pga.spice"
LAYOUT = ROOT / "build" / "gds" / "pga.gds"
MOS = ("tt", "ss", "ff", "sf", "fs")
GRID = ("ac", "thd", "op", "noise", "wake", "stability")
SOURCES = {"schematic": "schematic", "extracted": "pex"}
COLUMNS = ["bench", "figure", "item", "mos", "res", "vdd", "temp", "seed", "value", "status", "detail"]
TYPICAL = {"mos": "tt", "res": "typ", "vdd": 3.3, "temperature": 27}


class GridError(RuntimeError):
    """A chunk that cannot be set up or whose runs cannot be read."""


def chunk_datasheet(datasheet, chunk, work, broken):
    """The datasheet with absolute paths, cut down to the parameters and conditions of one chunk."""
    sheet = json.loads(json.dumps(datasheet))
    paths = sheet["paths"]
    for key in ("schematic", "layout", "templates", "scripts"):
        paths[key] = str(ROOT / paths[key])
    paths.update(root=str(ROOT), netlist=str(work / "netlist"), documentation=str(work / "documentation"), runs=str(work / "runs"))
    sheet["default_conditions"]["broken_netlist"]["typical"] = str(broken)

    parameters = sheet["parameters"]
    if chunk == "mismatch":
        wanted = ["ac_mismatch", "op_mismatch"]
    elif chunk in MOS or chunk == "point":
        wanted = list(GRID)
    else:
        raise GridError(f"no chunk {chunk!r}: one of {', '.join(MOS)}, mismatch or point")
    missing = [name for name in wanted if name not in parameters]
    if missing:
        raise GridError(f"the datasheet has no parameter {', '.join(missing)}")
    sheet["parameters"] = {name: parameters[name] for name in wanted}
    for name, parameter in sheet["parameters"].items():
        parameter["tool"]["ngspice"]["spiceinit_path"] = str(ROOT / parameter["tool"]["ngspice"]["spiceinit_path"])
        conditions = parameter.setdefault("conditions", {})
        if chunk in MOS:
            conditions["mos"] = {"enumerate": [chunk]}
        elif chunk == "point":
            for key, value in TYPICAL.items():
                conditions[key] = {"enumerate": [value]}
    return sheet


def place_netlists(netlist, work):
    """The netlist cace simulates, where cace looks for it, and its copy with the loop broken for the stability bench."""
    folder = work / "netlist"
    if netlist == "extracted":
        if not EXTRACTED.is_file() or not LAYOUT.is_file():
            raise GridError(f"{EXTRACTED} or {LAYOUT} is missing: run make layout and signoff extract signoff/pga.toml pga")
        if EXTRACTED.stat().st_mtime < LAYOUT.stat().st_mtime:
            raise GridError(f"{EXTRACTED} is older than {LAYOUT}: run signoff extract signoff/pga.toml pga")
        # cace extracts a layout again unless its pex netlist is newer than the layout
        target = folder / "pex" / "pga.spice"
        target.parent.mkdir(parents=True)
        shutil.copyfile(EXTRACTED, target)
        source = EXTRACTED
    else:
        if not SCHEMATIC.is_file():
            raise GridError(f"{SCHEMATIC} is missing: run make netlist")
        source = SCHEMATIC
    broken, _, _ = stability.break_loop(source.read_text())
    path = folder / "broken.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(broken)
    return path


def same_devices(first, second):
    """True when two netlists hold the same lines once comments and blank lines are left out."""
    def lines(path):
        return [line.strip() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]
    return lines(first) == lines(second)


def run_cace(sheet_path, netlist, jobs, work, parameters):
    # the cace of the python that runs this script, so a virtual environment needs no activation
    program = Path(sys.executable).parent / "cace"
    # one parameter at a time: cace swaps sys.stdout around each parameter's script, which is not safe across its
    # threads, and one chunk run with six parameters at once stalled while collecting, at 3.7 GB and with its log garbled
    command = [str(program) if program.is_file() else "cace", str(sheet_path), "--source", SOURCES[netlist], "--jobs", str(jobs), "--parallel-parameters", "1",
               "--no-progress-bar", "--nofail", "--run-path", str(work / "runs"), "--no-plot", "--parameter", *parameters]
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = os.environ | {"PDK": tech.KIT, "OMP_NUM_THREADS": "1", "PDK_ROOT": str(tech.kit_root().parent)}
    with open(work / "cace.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    return command, result.returncode


def expected_runs(sheet):
    """Number of runs of each parameter: the product of its enumerated conditions."""
    counts = {}
    for name, parameter in sheet["parameters"].items():
        count = 1
        for condition in parameter.get("conditions", {}).values():
            if "enumerate" in condition:
                count *= len(condition["enumerate"])
        counts[name] = count
    return counts


def collect(work, sheet, seeded):
    """Rows of the results table from every run folder of the chunk; a run that left no figures gives rows with no value, and a missing run folder fails the chunk."""
    runs = sorted((work / "runs").glob("*/parameters"))
    if len(runs) != 1:
        raise GridError(f"{len(runs)} cace runs in {work / 'runs'}, not 1")
    rows, counts = [], expected_runs(sheet)
    for name in sheet["parameters"]:
        folders = sorted(path.parent for path in (runs[0] / name).glob("**/conditions.yaml"))
        if len(folders) != counts[name]:
            raise GridError(f"parameter {name} has {len(folders)} run folders, not {counts[name]}")
        for folder in folders:
            conditions = yaml.safe_load((folder / "conditions.yaml").read_text())
            path = folder / "figures.json"
            if path.is_file():
                found = json.loads(path.read_text())
                bench, entries = found["bench"], found["rows"]
            else:
                bench = name.removesuffix("_mismatch")
                entries = [[figure, item, None, "cace left no figures (see cace.log)", ""]
                           for figure, items in figures.ITEMS[bench].items() for item in items]
            seed = int(float(conditions["seed"])) if seeded else 0
            for figure, item, value, status, detail in entries:
                rows.append([bench, figure, item, conditions["mos"], conditions["res"], f"{float(conditions['vdd']):.1f}",
                             f"{float(conditions['temperature']):g}", seed, "" if value is None else f"{value:.6g}", status, detail])
    return rows


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # the tables that earlier chunks of the same run rewrote do not count as a change of the sources
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", f":!{RESULTS.relative_to(ROOT)}"],
                           cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "") if result.returncode == 0 else "unknown"


def table(rows, netlist, command, source):
    text = io.StringIO()
    text.write("# generated by scripts/cace_grid.py from the cace runs of blocks/pga/cace/pga.yaml; run the command below instead of editing\n")
    text.write(f"# commit {source}\n")
    text.write("# netlist " + ("xschem netlist of blocks/pga/pga.sch" if netlist == "schematic"
                               else "extracted by Magic through signoff extract signoff/pga.toml pga, with the parasitics of signoff/pga.toml") + "\n")
    text.write("# command " + " ".join(command) + "\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerows(rows)
    return text.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", choices=sorted(SOURCES), required=True)
    parser.add_argument("--chunk", required=True, help=f"{', '.join(MOS)}, mismatch, or point (tt, typ, 3.3 V, 27 C only)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, help="run folder of this chunk (default build/cace/NETLIST-CHUNK)")
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder of the results tables")
    arguments = parser.parse_args(argv)

    work = (arguments.work or WORK / f"{arguments.netlist}-{arguments.chunk}").resolve()
    # the sources as the run starts, since a chunk runs for hours
    source = commit()
    try:
        if not DATASHEET.is_file():
            raise GridError(f"datasheet not found: {DATASHEET}")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        broken = place_netlists(arguments.netlist, work)
        sheet = chunk_datasheet(yaml.safe_load(DATASHEET.read_text()), arguments.chunk, work, broken)
        sheet_path = work / "pga.yaml"
        sheet_path.write_text(yaml.safe_dump(sheet, sort_keys=False))
        command, code = run_cace(sheet_path, arguments.netlist, arguments.jobs, work, list(sheet["parameters"]))
        if arguments.netlist == "schematic" and not same_devices(work / "netlist" / "schematic" / "pga.spice", SCHEMATIC):
            raise GridError(f"cace's schematic netlist differs from {SCHEMATIC}")
        rows = collect(work, sheet, arguments.chunk == "mismatch")
    except (GridError, figures.measure.MeasureError, tech.KitError, OSError, yaml.YAMLError) as error:
        sys.exit(f"cace_grid: {error}")

    # the point chunk is the source of the behavioural model, and make datasheet does not run it
    rerun = ["make", "datasheet"] if arguments.chunk != "point" else ["python3", "scripts/cace_grid.py", "--netlist", arguments.netlist, "--chunk", "point"]
    text = table(rows, arguments.netlist, rerun, source)
    (work / "results.csv").write_text(text)
    arguments.results.mkdir(parents=True, exist_ok=True)
    (arguments.results / f"{arguments.netlist}-{arguments.chunk}.csv").write_text(text)
    summary = work / "documentation" / f"pga_{SOURCES[arguments.netlist]}.md"
    if summary.is_file():
        (arguments.results / f"{arguments.netlist}-{arguments.chunk}.md").write_text(
            f"<!-- written by cace for chunk {arguments.chunk} of the {arguments.netlist} netlist; copied by scripts/cace_grid.py -->\n"
            + summary.read_text())
    failed = sum(1 for row in rows if row[9] != "ok")
    print(f"cace exited {code}; {len(rows)} figures, {failed} without a value; table {work / 'results.csv'}")


if __name__ == "__main__":
    main()
