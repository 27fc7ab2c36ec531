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


def results_of(build):
    return WORK / build / "results" / "ihp-sg13g2" / f"regfile_{build}" / "base"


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


def run_timing(build):
    """One OpenSTA session for each corner, writing slack and area files into the build's timing folder."""
    out = WORK / build / "timing"
    out.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        environment = dict(os.environ, BUILD=build, CORNER=corner, RESULTS=str(results_of(build)), OUT=str(out),
                           ROOT=str(ROOT), PLATFORM_DIR=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"),
                           JOLATCH_SDC=str(ROOT / "lib" / "jolatch.sdc"))
        log = out / f"{corner}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "blocks/regfile/report.tcl")],
                                  env=environment, stdout=stream, stderr=subprocess.STDOUT, timeout=1800)
        if done.returncode:
            raise StudyError(f"timing of the {build} build at {corner} failed, see {log}")
        print(next((line for line in log.read_text().splitlines() if line.startswith("regfile:")), ""), flush=True)
    return out


def read_build(build, timing=None):
    """Figures of one build from its timing folder, wall time and signoff run."""
    timing = Path(timing or WORK / build / "timing")
    figures = {}
    for corner in CORNERS:
        path = timing / f"{corner}.slack"
        if not path.is_file():
            raise StudyError(f"{path} is missing")
        slack = read_pairs(path.read_text(), ("setup_slack_ns", "hold_slack_ns"), path.name)
        figures[f"setup_{corner}"] = slack["setup_slack_ns"]
        figures[f"hold_{corner}"] = slack["hold_slack_ns"]
    area = timing / "area.txt"
    if not area.is_file():
        raise StudyError(f"{area} is missing")
    figures.update(read_pairs(area.read_text(), ("core_area_um2", "cell_area_um2", "cells"), area.name))
    wall = WORK / build / "wall_seconds"
    if not wall.is_file():
        raise StudyError(f"{wall} is missing")
    figures["wall_s"] = read_pairs(f"wall_s {wall.read_text().strip()}", ("wall_s",), wall.name)["wall_s"]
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


def table_text(figures, hashes, decks, run_words):
    """The study's page of tables, in reStructuredText."""
    rows = [("Core area (um2)", lambda f: f"{f['core_area_um2']:.1f}"),
            ("Cell area (um2)", lambda f: f"{f['cell_area_um2']:.1f}"),
            ("Cells, without fill", lambda f: f"{f['cells']:.0f}")]
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            rows.append((f"Worst {kind} slack at {corner} (ns)", lambda f, key=f"{kind}_{corner}": slack_words(f[key])))
        rows.append((f"Worst {kind} slack of both corners (ns)", lambda f, kind=kind: worst_words(f, kind)))
    rows.append(("Flow wall time (s)", lambda f: f"{f['wall_s']:.0f}"))
    lines = [f".. Made by {COMMAND} on {datetime.date.today().isoformat()}. Do not edit by hand.", "",
             f"From {run_words}, read by ``{COMMAND}``.", "",
             ".. list-table:: Both builds at a 6.5 ns clock",
             "   :header-rows: 1", "", "   * - Figure", "     - jl_array4x8 macro", "     - sg13g2_stdcell only"]
    for label, value in rows:
        lines += [f"   * - {label}"] + [f"     - {value(figures[build])}" for build in BUILDS]
    lines += ["   * - Macro halo (um)", f"     - {HALO_UM}", f"     - {HALO_UM} (no macro)"]
    for check in ("drc", "lvs"):
        lines += [f"   * - Kit's {check.upper()} through signoff"] + [f"     - {decks[build][check]}" for build in BUILDS]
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
        decks = {build: decks_status(ROOT / "build" / "signoff" / f"regfile-{build}" / "report.json")
                 for build in BUILDS}
        figures = {build: read_build(build, run_timing(build)) for build in BUILDS}
        hashes = view_hashes()
        words = (f"the flows of ``make -C blocks/regfile study`` on {datetime.date.today().isoformat()} and "
                 "``signoff run signoff/regfile-BUILD.toml --only decks``")
        text = table_text(figures, hashes, decks, words)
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
