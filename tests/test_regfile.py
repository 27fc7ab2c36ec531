# Register-file builds: the same read data from both

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jolatch.study_power import kit_models

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "regfile"
READ = re.compile(r"^tb: cycle (\d+) raddr (\d) rdata ([0-9a-fx]{2})( fresh)?$")


def simulate(folder, build, cycles=200):
    """tb lines of one build's RTL with the array's and the kit's models."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    defines = ["-DJOLATCH_ARRAY"] if build == "macro" else []
    sources = [BLOCK / "tb_regfile.v", BLOCK / "regfile.v", ROOT / "cells" / "jl_array4x8.v", *kit_models(folder)]
    compiled = folder / "tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), *defines, *map(str, sources)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    run = subprocess.run(["vvp", "-n", str(compiled), f"+cycles={cycles}"], capture_output=True, text=True,
                         cwd=folder, timeout=300)
    assert run.returncode == 0, run.stderr
    return [line for line in run.stdout.splitlines() if line.startswith("tb:")]


def reads(lines, cycles):
    """(cycle, raddr, rdata, fresh) of every read; the run must end with its done line."""
    found = []
    for line in lines[:-1]:
        match = READ.match(line)
        if not match:
            raise ValueError(f"garbled line: {line}")
        found.append((int(match.group(1)), int(match.group(2)), match.group(3), bool(match.group(4))))
    if not lines or not lines[-1].startswith(f"tb: done, {cycles} cycles"):
        raise ValueError("the testbench did not finish")
    if len(found) != cycles - 4:
        raise ValueError(f"{len(found)} reads of {cycles - 4}")
    return found


def test_reads_are_parsed_and_a_short_or_garbled_run_fails():
    lines = ["tb: cycle 4 raddr 3 rdata c7 fresh", "tb: cycle 5 raddr 0 rdata 0a", "tb: done, 6 cycles, 5 writes"]
    assert reads(lines, 6) == [(4, 3, "c7", True), (5, 0, "0a", False)]
    with pytest.raises(ValueError, match="did not finish"):
        reads(lines[:-1], 6)
    with pytest.raises(ValueError, match="1 reads of 2"):
        reads([lines[0], lines[2]], 6)
    with pytest.raises(ValueError, match="garbled"):
        reads(["tb: cycle 4 raddr 3 rdata", lines[1], lines[2]], 6)


def test_both_builds_read_the_same_data(tmp_path):
    cycles = 200
    print(f"regfile: RTL of both builds over {cycles} cycles, the macro build with the array's and the kit's models")
    std = reads(simulate(tmp_path / "std", "std", cycles), cycles)
    macro = reads(simulate(tmp_path / "macro", "macro", cycles), cycles)
    fresh = [read for read in std if read[3]]
    print(f"  {len(std)} reads, {len(fresh)} of the word that the edge before wrote")
    assert not any("x" in read[2] for read in std + macro)
    assert len(fresh) >= 20
    assert macro == std
