# mux41 block: the paper's words through the structural and the routed netlist

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "mux41"
RESULTS = ROOT / "build" / "mux41" / "results" / "ihp-sg13g2" / "mux41" / "base"
SDF = ROOT / "build" / "mux41" / "timing" / "mux41_typ.sdf"
EXPECTED = "0000_0111_0110_0000_1011_1000_1001_1001"


def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    folder = Path(root or "", "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    assert root and folder.is_dir(), "PDK_ROOT must point at a folder that holds ihp-sg13g2"
    return folder


def kit_models(folder):
    """A run-time copy of the kit's cell models that Icarus can compile.

    Icarus refuses 'ifnone' before an edge-sensitive path, so those paths are dropped. The
    conditional paths beside them stay, and SDF annotates those.
    """
    text = (kit_verilog() / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\n\s*ifnone\s*\n[^\n]*", "", text)
    path = Path(folder) / "sg13g2_stdcell.v"
    path.write_text(text)
    return [path, kit_verilog() / "sg13g2_udp.v"]


def simulate(folder, netlist, defines=(), plusargs=()):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    folder = Path(folder)
    sources = [BLOCK / "tb_mux41.v", netlist, *sorted((ROOT / "cells").glob("*.v")),
               *kit_models(folder)]
    compiled = folder / "tb.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(compiled),
               *[f"-D{define}" for define in defines], *map(str, sources)]
    print("sim:", " ".join(command[:6]), "...")
    build = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True,
                         cwd=folder, timeout=300)
    output = run.stdout + run.stderr
    print("\n".join(line for line in output.splitlines() if line.startswith("tb:")))
    return output


def verdict(output):
    lines = [line for line in output.splitlines() if re.match(r"tb: (PASS|FAIL)", line)]
    assert len(lines) == 1, f"the testbench gave no single verdict:\n{output[-2000:]}"
    return lines[0]


def passes(output):
    return [line.split("output ")[1] for line in output.splitlines() if line.startswith("tb: pass ")]


def instances(netlist):
    """Cell, instance name and pin-to-net map of every instance in a flat netlist."""
    text = Path(netlist).read_text()
    found = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL):
        if cell in ("module", "input", "output", "wire"):
            continue
        found.append((cell, name, dict(re.findall(r"\.(\w+)\((\w+)\)", body))))
    return found


def check_pairs(netlist):
    """Every complementary pair reaches its cell straight from the two outputs of one jl_clkbuf."""
    drivers = {}
    for cell, name, pins in instances(netlist):
        if cell.startswith("jl_clkbuf"):
            drivers[pins["CKP"]] = (name, "CKP")
            drivers[pins["CKN"]] = (name, "CKN")
    pairs = {"jl_tglatch_1": ("CLK", "CLKN"), "jl_tglatchr_1": ("CLK", "CLKN"), "jl_tgsel_1": ("S", "SN")}
    checked = 0
    for cell, name, pins in instances(netlist):
        if cell in pairs:
            true, complement = (pins[pin] for pin in pairs[cell])
            assert true in drivers and complement in drivers, f"{name}: {true}, {complement} not from a jl_clkbuf"
            assert drivers[true][0] == drivers[complement][0], f"{name}: pair from two clock buffers"
            assert {drivers[true][1], drivers[complement][1]} == {"CKP", "CKN"}, f"{name}: not complementary"
            checked += 1
        elif cell == "jl_latch4t_1":
            assert pins["CLK"] in drivers, f"{name}: CLK {pins['CLK']} not from a jl_clkbuf"
            checked += 1
    print(f"pairs: {checked} clocked row cells take their phases straight from a jl_clkbuf")
    return checked


def test_structural_netlist_takes_every_pair_from_one_clock_buffer():
    assert check_pairs(BLOCK / "mux41.v") == 22


def test_routed_netlist_takes_every_pair_from_one_clock_buffer():
    netlist = RESULTS / "6_final.v"
    assert netlist.exists(), "no routed netlist; run make -C blocks/mux41"
    assert check_pairs(netlist) == 22


def test_structural_netlist_gives_the_paper_sequence(tmp_path):
    output = simulate(tmp_path, BLOCK / "mux41.v")
    assert passes(output) == [EXPECTED, EXPECTED]
    assert verdict(output).startswith("tb: PASS")


def test_testbench_fails_on_exchanged_words(tmp_path):
    output = simulate(tmp_path, BLOCK / "mux41.v", plusargs=["+swap_d2_d3"])
    assert verdict(output).startswith("tb: FAIL")


def test_routed_netlist_with_typical_delays_gives_the_paper_sequence(tmp_path):
    netlist = RESULTS / "6_final.v"
    assert netlist.exists() and SDF.exists(), "no routed netlist or SDF; run make -C blocks/mux41"
    output = simulate(tmp_path, netlist, defines=[f'SDF="{SDF}"'])

    # Accept only the SDF header's voltage, process and temperature, which have no typical value
    header = {number for number, line in enumerate(SDF.read_text().splitlines(), 1)
              if re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) ", line)}
    errors = [line for line in output.splitlines() if "SDF ERROR" in line or "Could not find" in line]
    unexpected = [line for line in errors
                  if not (m := re.search(r"\.sdf:(\d+): Chosen value not defined", line))
                  or int(m.group(1)) not in header]
    assert not unexpected, "\n".join(unexpected)
    assert passes(output) == [EXPECTED, EXPECTED]
    assert verdict(output).startswith("tb: PASS")
