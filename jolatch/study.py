# Register-file study report

import argparse
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "regfile"
TABLE = ROOT / "doc" / "study_table.rst"
COMMAND = "python3 -m jolatch.study"
BUILDS = ("macro", "std")
CORNERS = ("slow", "fast")
HALO_UM = 3.78          # the array's keep-out: one row, as blocks/regfile/common.mk sets it

# Views of the array that the macro build reads
VIEW_FILES = ("lef/jl_array4x8.lef", "lib/jl_array4x8_slow_1p08V_125C.lib",
              "lib/jl_array4x8_typ_1p20V_25C.lib", "lib/jl_array4x8_fast_1p32V_m40C.lib")
VIEW_GDS = "build/gds/jl_array4x8.gds"


class StudyError(RuntimeError):
    """A build, report or view the table needs is missing, failed or cannot be read."""


def results_of(build, folder=None):
    return Path(folder or WORK / build) / "results" / "ihp-sg13g2" / f"regfile_{build}" / "base"


def read_pairs(text, names, what):
    """The number of each 'name value' line, which must appear exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise StudyError(f"{what}: cannot read the line {line.strip()!r}")
        if words[0] in found:
            raise StudyError(f"{what}: {words[0]} is given twice")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise StudyError(f"{what}: {words[0]} is not a number: {words[1]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{what}: no {missing[0]}")
    return {name: found[name] for name in names}


PULSE_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


def pulse_slack(text, what):
    """The slack of the worst pulse-width check in OpenSTA's verbose report."""
    found = PULSE_SLACK.findall(text)
    if len(found) != 1:
        raise StudyError(f"{what}: {len(found)} pulse-width slacks, not one")
    value, status = float(found[0][0]), found[0][1]
    if (status == "MET") != (value >= 0):
        raise StudyError(f"{what}: slack {value} is marked {status}")
    return value


def worst(slacks):
    """The smallest slack and the corner that has it, of {corner: slack}."""
    if not slacks:
        raise StudyError("no slack to take the worst of")
    corner = min(slacks, key=lambda name: (slacks[name], CORNERS.index(name) if name in CORNERS else 0))
    return slacks[corner], corner


def decks_status(report_path):
    """drc and lvs of a signoff run of one build: each must have passed."""
    path = Path(report_path)
    if not path.is_file():
        raise StudyError(f"{path} is missing: run make -C blocks/regfile decks")
    try:
        checks = json.loads(path.read_text())["checks"]
    except (ValueError, KeyError):
        raise StudyError(f"{path} is not a signoff report") from None
    status = {}
    for name in ("drc", "lvs"):
        if name not in checks:
            raise StudyError(f"{path} has no {name} check")
        status[name] = checks[name]["status"]
        if status[name] != "pass":
            raise StudyError(f"{path}: {name} is {status[name]}, and the study reports only clean builds")
    return status


def run_timing(build, folder=None, period=None):
    """One OpenSTA session for each corner, writing slack and area files into the run's timing folder.
    period, in ns, is the one the run was made at (default: the constraints' own)."""
    out = Path(folder or WORK / build) / "timing"
    out.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        environment = dict(os.environ, BUILD=build, CORNER=corner, RESULTS=str(results_of(build, folder)), OUT=str(out),
                           ROOT=str(ROOT), PLATFORM_DIR=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"),
                           JOLATCH_SDC=str(ROOT / "lib" / "jolatch.sdc"))
        if period is not None:
            environment["REGFILE_PERIOD"] = f"{period:g}"
        log = out / f"{corner}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "blocks/regfile/report.tcl")],
                                  env=environment, stdout=stream, stderr=subprocess.STDOUT, timeout=1800)
        if done.returncode:
            raise StudyError(f"timing of the {build} build at {corner} failed, see {log}")
        print(next((line for line in log.read_text().splitlines() if line.startswith("regfile:")), ""), flush=True)
    return out


def read_build(build, timing=None, folder=None, power=True):
    """Figures of one build's run from its timing folder and wall time, and its power where asked:
    the period search judges runs whose power has not been simulated yet."""
    folder = Path(folder or WORK / build)
    timing = Path(timing or folder / "timing")
    figures = {}
    for corner in CORNERS:
        path = timing / f"{corner}.slack"
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        slack = read_pairs(path.read_text(), ("setup_slack_ns", "hold_slack_ns"), path.name)
        figures[f"setup_{corner}"] = slack["setup_slack_ns"]
        figures[f"hold_{corner}"] = slack["hold_slack_ns"]
        pulse = timing / f"{corner}.pulse.rpt"
        if not pulse.is_file():
            raise StudyError(f"{pulse} is missing")
        figures[f"pulse_{corner}"] = pulse_slack(pulse.read_text(), pulse.name)
    area = timing / "area.txt"
    if not area.is_file():
        raise StudyError(f"{area} is missing")
    figures.update(read_pairs(area.read_text(), ("core_area_um2", "cell_area_um2", "cells"), area.name))
    wall = folder / "wall_seconds"
    if not wall.is_file():
        raise StudyError(f"{wall} is missing")
    figures["wall_s"] = read_pairs(f"wall_s {wall.read_text().strip()}", ("wall_s",), wall.name)["wall_s"]
    if not power:
        return figures
    report = folder / "power" / "power.txt"
    if not report.is_file():
        raise StudyError(f"{report} is missing: run make -C blocks/regfile power")
    names = ("total_mw", "array_total_mw") if build == "macro" else ("total_mw",)
    found = read_pairs(report.read_text(), names, report.name)
    figures["power_mw"] = found["total_mw"]
    figures["array_power_mw"] = found.get("array_total_mw")
    return figures


def gds_digest(path):
    """Digest of a GDS's geometry, flattened, layer by layer: KLayout's file also holds the time it was written."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StudyError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    top.flatten(True)
    digest = hashlib.sha256()
    for index in sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype)):
        info = layout.get_info(index)
        shapes = sorted(str(polygon) for polygon in db.Region(top.shapes(index)).merged().each())
        texts = sorted(f"{shape.text_string} {shape.text_trans}" for shape in top.shapes(index).each() if shape.is_text())
        digest.update(f"{info.layer}/{info.datatype}\n{chr(10).join(shapes)}\n{chr(10).join(texts)}\n".encode())
    return digest.hexdigest()


def view_hashes(root=ROOT):
    hashes = {}
    for name in VIEW_FILES:
        path = Path(root) / name
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        hashes[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    gds = Path(root) / VIEW_GDS
    if not gds.is_file():
        raise StudyError(f"{gds} is missing: run make gds")
    hashes[f"{VIEW_GDS} (geometry)"] = gds_digest(gds)
    return hashes


HASH_LINE = re.compile(r"^\s*\* - ``(\S+(?: \(geometry\))?)``\n\s*- ``([0-9a-f]{64})``", re.M)


def table_hashes(text):
    """The view hashes a committed table states."""
    found = dict(HASH_LINE.findall(text))
    if not found:
        raise StudyError("the table states no view hashes")
    return found


def slack_words(value):
    return f"{value:.3f} ({'met' if value >= 0 else 'violated'})"


def worst_words(figures, kind):
    value, corner = worst({corner: figures[f"{kind}_{corner}"] for corner in CORNERS})
    return f"{slack_words(value)} at {corner}"


def read_runs(path):
    """(period, met) of every flow run of a build's period search, in the order run."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing: run the period search")
    runs = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[1] not in ("met", "not_met"):
            raise StudyError(f"{path.name}: cannot read the line {line.strip()!r}")
        try:
            runs.append((float(words[0]), words[1] == "met"))
        except ValueError:
            raise StudyError(f"{path.name}: {words[0]} is not a period") from None
    if not runs:
        raise StudyError(f"{path.name} lists no run")
    return runs


def period_words(period, runs):
    """The shortest period that met, and the longest that did not, of a search's runs."""
    met = [value for value, passed in runs if passed]
    if not met or min(met) != period:
        raise StudyError(f"the search's runs do not make {period:g} ns the shortest that met")
    failed = [value for value, passed in runs if not passed and value < period]
    return f"{period:.2f} ({max(failed):.2f} not met)" if failed else f"{period:.2f} (none shorter run)"


def _rows():
    rows = [("Core area (um2)", lambda f: f"{f['core_area_um2']:.1f}"),
            ("Cell area (um2)", lambda f: f"{f['cell_area_um2']:.1f}"),
            ("Cells, without fill", lambda f: f"{f['cells']:.0f}")]
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            rows.append((f"Worst {kind} slack at {corner} (ns)", lambda f, key=f"{kind}_{corner}": slack_words(f[key])))
        rows.append((f"Worst {kind} slack of both corners (ns)", lambda f, kind=kind: worst_words(f, kind)))
    rows.append(("Worst pulse-width slack of both corners (ns)", lambda f: worst_words(f, "pulse")))
    rows.append(("Power at typ, 1,000 cycles of tb_regfile, seed 1 (mW)", lambda f: f"{f['power_mw']:.3f}"))
    rows.append(("Of which jl_array4x8, read energy only (mW)",
                 lambda f: "no array" if f["array_power_mw"] is None else f"{f['array_power_mw']:.3f}"))
    rows.append(("Flow wall time (s)", lambda f: f"{f['wall_s']:.0f}"))
    return rows


def _header(caption):
    return [f".. list-table:: {caption}", "   :header-rows: 1", "", "   * - Figure", "     - jl_array4x8 macro",
            "     - sg13g2_stdcell only"]


def table_text(figures, hashes, decks, run_words, periods, searches, common, common_period):
    """The study's page of tables, in reStructuredText: each build at its own shortest period, and
    both at the common one (figures of the same shape in common)."""
    lines = [f".. Made by {COMMAND} on {datetime.date.today().isoformat()}. Do not edit by hand.", "",
             f"From {run_words}, read by ``{COMMAND}``.", ""]
    lines += _header("Each build at its shortest clock period")
    lines += ["   * - Shortest period that meets setup at slow, hold at fast and every pulse width (ns)"]
    lines += [f"     - {period_words(periods[build], searches[build])}" for build in BUILDS]
    lines += ["   * - Flow runs of the search"] + [f"     - {len(searches[build])}" for build in BUILDS]
    for label, value in _rows():
        lines += [f"   * - {label}"] + [f"     - {value(figures[build])}" for build in BUILDS]
    lines += ["   * - Macro halo (um)", f"     - {HALO_UM}", f"     - {HALO_UM} (no macro)"]
    for check in ("drc", "lvs"):
        lines += [f"   * - Kit's {check.upper()} through signoff"] + [f"     - {decks[build][check]}" for build in BUILDS]
    lines += [""] + _header(f"Both builds at the common period of {common_period:.2f} ns")
    for label, value in _rows()[:-1]:
        lines += [f"   * - {label}"] + [f"     - {value(common[build])}" for build in BUILDS]
    lines += ["", ".. list-table:: Views of the array that the macro build read",
              "   :header-rows: 1", "", "   * - View", "     - SHA-256"]
    for name, digest in hashes.items():
        lines += [f"   * - ``{name}``", f"     - ``{digest}``"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write the register-file study's table")
    parser.add_argument("--update-doc", action="store_true", help=f"write {TABLE.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        from .period_search import read_period, slower_first
        decks = {build: decks_status(ROOT / "build" / "signoff" / f"regfile-{build}" / "report.json")
                 for build in BUILDS}
        periods = {build: read_period(WORK / build) for build in BUILDS}
        searches = {build: read_runs(WORK / "search" / build / "runs.txt") for build in BUILDS}
        figures = {build: read_build(build, run_timing(build, WORK / build, periods[build])) for build in BUILDS}
        slower, faster = slower_first(periods)
        common_period = periods[slower]
        common = dict(figures)
        if periods[faster] != common_period:
            folder = WORK / "common" / faster
            if read_period(folder) != common_period:
                raise StudyError(f"{folder} was run at another period than {common_period:g} ns: run the common step")
            common[faster] = read_build(faster, run_timing(faster, folder, common_period), folder)
        hashes = view_hashes()
        words = (f"the flows of ``make -C blocks/regfile study`` on {datetime.date.today().isoformat()} (a period "
                 "search of each build, ``python3 -m jolatch.period_search``) and "
                 "``signoff run signoff/regfile-BUILD.toml --only decks`` on each build's shortest period")
        text = table_text(figures, hashes, decks, words, periods, searches, common, common_period)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.update_doc:
        TABLE.write_text(text)
        print(f"study: wrote {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
