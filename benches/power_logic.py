#!/usr/bin/env python3
import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "gazfa_logic"
SOURCES = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "synth_cosim.sv")

# The platform's typical view of its default cell set: ASAP7_USE_VT unset gives RVT, and these are
# TC_NLDM_LIB_FILES of the platform's config.mk with PLACEHOLDER set to R.
LIBRARIES = ["asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib", "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
             "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
             "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"]
MODELS = ["asap7sc7p5t_SEQ_RVT_TT_220101.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "asap7sc7p5t_AO_RVT_TT_201020.v",
          "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v"]
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*"]  # the platform's DONT_USE_CELLS
TIE_HIGH = "TIEHIx1_ASAP7_75t_R H"
TIE_LOW = "TIELOx1_ASAP7_75t_R L"

# CLOCKS IN LOCK AT FREQ 10.0 (ps, the library's unit)
REF_PERIOD = 4000
QUARTER_PERIOD = 2000
FB_DELAY = 3                  # FB rises a few ps after REF in lock
QUARTER_OFFSET = 730          # any fixed phase, since QUARTER comes from the ring
RESET_RELEASE = 10_000
LOCK_LIMIT = 6_000_000        # past the sequencer's own lock timeout
ACTIVITY_CYCLES = 500         # REF cycles of activity recorded in lock, 2 us

YOSYS_MINUTES = 10
SIMULATION_MINUTES = 10
STA_MINUTES = 10


class LogicPowerError(RuntimeError):
    pass


# LIBRARIES
def platform():
    """The ASAP7 platform of the OpenROAD flow scripts under $FLOW_HOME."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LogicPowerError("FLOW_HOME is not set, so the ASAP7 platform's libraries cannot be found")
    return Path(home) / "platforms" / "asap7"


def libraries(where, names=LIBRARIES):
    """Plain copies of the typical libraries in the run folder, since abc reads no gzip."""
    folder = Path(where) / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for name in names:
        source = platform() / "lib" / "NLDM" / name
        if not source.is_file():
            raise LogicPowerError(f"no library {source}")
        target = folder / name.removesuffix(".gz")
        if not target.is_file():
            opener = gzip.open if name.endswith(".gz") else open
            with opener(source, "rb") as packed, open(target, "wb") as plain:
                shutil.copyfileobj(packed, plain)
        found.append(target)
    return found


def tool(command, where, name, minutes):
    """Run a tool in the folder, its output to NAME.log; the log's text, or a failure naming the log."""
    log = where / f"{name}.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=where, stdin=subprocess.DEVNULL, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60, check=False)
    except FileNotFoundError:
        raise LogicPowerError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicPowerError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise LogicPowerError(f"{command[0]} failed with code {result.returncode}, see {log}")
    return text


# SYNTHESIS
def synthesis_script(libs):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    every = " ".join(f"-liberty lib/{path.name}" for path in libs)
    return "\n".join([f"read_liberty -lib lib/{path.name}" for path in libs] + [
        f"read_slang --top {TOP} " + " ".join(str(path) for path in SOURCES),
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}",
        "opt -purge",
        f"dfflibmap -liberty lib/{libs[0].name} {dont_use}",
        "opt",
        "setundef -zero",
        # abc maps for area with no delay target, so the flow's netlist may hold somewhat more cells
        f"abc {every} {dont_use}",
        "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {TIE_HIGH} -locell {TIE_LOW}",
        "check -assert -mapped",
        f"tee -o cells.txt stat {every}",
        "write_verilog -noattr -noexpr -nohex -nodec netlist.v",
    ]) + "\n"


def cell_count(text):
    """Number of cells in the mapped design, from the stat report."""
    # Yosys prints the area in exponent form once it passes a thousand (8423 1.12E+03 cells)
    found = re.findall(r"(?m)^\s*(\d+)\s+[\d.]+(?:[eE][-+]?\d+)?\s+cells\s*$", text)
    if not found:
        raise LogicPowerError("the synthesis statistics give no cell count")
    return int(found[-1])


def synthesise(where, libs):
    (where / "synth.ys").write_text(synthesis_script(libs))
    tool(["yosys", "-q", "-l", "yosys_full.log", "-s", "synth.ys"], where, "yosys", YOSYS_MINUTES)
    netlist = where / "netlist.v"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise LogicPowerError("yosys wrote no netlist")
    return netlist, cell_count((where / "cells.txt").read_text())


# ACTIVITY
def testbench():
    """Testbench that brings the logic into lock at FREQ 10.0 and records its activity there.

    FB follows REF by a few ps, as in lock, so the band search counts 64 in every band and the
    sequencer locks. FREQ keeps its reset value of 10.0, with no ramp and no dither."""
    return f"""`timescale 1ps/1ps
module power_tb;
    reg REF = 1'b0, FB = 1'b0, QUARTER = 1'b0, RSTB = 1'b0;
    wire [23:0] READ_DATA;
    wire [3:0] BAND, I, C;
    wire HOLD, PUMP_EN, SAFE, LOCKED, REF_LOST;
    integer cycles = 0, wrong = 0, checked = 0;
    reg recording = 1'b0;

    {TOP} dut (.REF(REF), .FB(FB), .QUARTER(QUARTER), .RSTB(RSTB), .WRITE(1'b0), .ADDRESS(3'd0),
        .WRITE_DATA(24'd0), .READ_DATA(READ_DATA), .BAND(BAND), .HOLD(HOLD), .PUMP_EN(PUMP_EN), .SAFE(SAFE),
        .LOCKED(LOCKED), .REF_LOST(REF_LOST), .I(I), .C(C));

    always #{REF_PERIOD // 2} REF = ~REF;
    always @(REF) FB <= #{FB_DELAY} REF;
    initial begin
        #{QUARTER_OFFSET};
        forever #{QUARTER_PERIOD // 2} QUARTER = ~QUARTER;
    end

    always @(posedge QUARTER) if (recording) begin
        checked = checked + 1;
        if (I !== 4'd10 || C !== 4'd0 || SAFE !== 1'b0 || PUMP_EN !== 1'b1 || HOLD !== 1'b0 || LOCKED !== 1'b1)
            wrong = wrong + 1;
    end

    initial begin
        #{RESET_RELEASE} RSTB = 1'b1;
        fork
            wait (LOCKED === 1'b1);
            #{LOCK_LIMIT};
        join_any
        if (LOCKED !== 1'b1) begin
            $display("locked = 0");
            $finish;
        end
        $display("locked_ns = %0d", $time / 1000);
        repeat (4) @(posedge REF);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        recording = 1'b1;
        repeat ({ACTIVITY_CYCLES}) @(posedge REF);
        recording = 1'b0;
        #1;
        $dumpflush;
        $display("locked = 1");
        $display("window_ns = %0d", {ACTIVITY_CYCLES} * {REF_PERIOD} / 1000);
        $display("checked_edges = %0d", checked);
        $display("wrong_edges = %0d", wrong);
        $finish;
    end
endmodule
"""


def simulate_activity(where, netlist):
    (where / "power_tb.v").write_text(testbench())
    models = [platform() / "verilog" / "stdcell" / name for name in MODELS]
    for path in models:
        if not path.is_file():
            raise LogicPowerError(f"no cell model {path}")
    tool(["iverilog", "-g2012", "-o", "power_tb.vvp", "power_tb.v", str(netlist), *map(str, models)],
         where, "iverilog", SIMULATION_MINUTES)
    text = tool(["vvp", "-n", "power_tb.vvp"], where, "vvp", SIMULATION_MINUTES)
    found = dict(re.findall(r"(?m)^(\w+) = (\d+)\s*$", text))
    if found.get("locked") != "1":
        raise LogicPowerError("the synthesised logic did not lock in its testbench")
    if "wrong_edges" not in found or "checked_edges" not in found:
        raise LogicPowerError("the testbench did not report its checks")
    if int(found["checked_edges"]) < ACTIVITY_CYCLES:
        raise LogicPowerError(f"only {found['checked_edges']} QUARTER edges were checked in lock")
    if int(found["wrong_edges"]):
        raise LogicPowerError(f"at {found['wrong_edges']} QUARTER edges in lock the logic was not at I = 10, C = 0, "
                              f"SAFE low, PUMP_EN high, HOLD low and LOCKED high")
    vcd = where / "activity.vcd"
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise LogicPowerError("the testbench wrote no VCD")
    return vcd, int(found["locked_ns"])


# POWER
CLOCKS = {"REF": REF_PERIOD, "FB": REF_PERIOD, "QUARTER": QUARTER_PERIOD}


def sta_script(libs, netlist, vcd, top, scope, clocks):
    lines = [f"read_liberty lib/{path.name}" for path in libs] + [f"read_verilog {netlist.name}", f"link_design {top}"]
    lines += [f"create_clock -name {name} -period {period} [get_ports {name}]" for name, period in clocks.items()]
    if len(clocks) > 1:
        lines.append("set_clock_groups -asynchronous " + " ".join(f"-group {name}" for name in clocks))
    lines += [f"read_vcd -scope {scope} {vcd.name}", 'puts "ANNOTATION"', "report_activity_annotation",
              'puts "POWER"', "report_power -digits 6", "exit"]
    return "\n".join(lines) + "\n"


def sta_power(where, libs, netlist, vcd, top=TOP, scope="power_tb/dut", clocks=CLOCKS):
    """OpenSTA's power of the netlist with the VCD's activity, and how many pins the VCD annotated."""
    where = Path(where).resolve()
    (where / "power.tcl").write_text(sta_script(libs, netlist, vcd, top, scope, clocks))
    text = tool(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], where, "sta", STA_MINUTES)
    if "ANNOTATION" not in text or "POWER" not in text:
        raise LogicPowerError("OpenSTA stopped before its reports")
    annotation_text, power_text = text.split("ANNOTATION", 1)[1].split("POWER", 1)
    annotation = parse_annotation(annotation_text)
    return parse_power(power_text) | annotation


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_power(text):
    """Internal, switching, leakage and total power (W) of the Total row of an OpenSTA power report."""
    if not re.search(r"(?m)^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total", text):
        raise LogicPowerError("no power report in the OpenSTA output")
    rows = re.findall(rf"(?m)^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(?:\S+)?\s*$", text)
    if len(rows) != 1:
        raise LogicPowerError(f"the power report has {len(rows)} Total rows, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0])
    except ValueError:
        raise LogicPowerError(f"unreadable Total row {' '.join(rows[0])!r}") from None
    if not all(re.fullmatch(NUMBER, value) for value in rows[0]):
        raise LogicPowerError(f"unreadable Total row {' '.join(rows[0])!r}")
    if min(internal, switching, leakage) < 0 or not total > 0:
        raise LogicPowerError(f"the power report's Total row {' '.join(rows[0])!r} is not a power")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-9:
        raise LogicPowerError(f"the power report's Total {total:g} W is not the sum of its parts")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def parse_annotation(text):
    """Pins annotated from the VCD and pins in all, from OpenSTA's activity annotation report.

    The report gives one `source count` line for each source of activity, then one for the unannotated pins."""
    counts = dict((name, int(count)) for name, count in re.findall(r"(?m)^(\w+)\s+(\d+)\s*$", text))
    if "unannotated" not in counts:
        raise LogicPowerError("no activity annotation report in the OpenSTA output")
    annotated = counts.get("vcd", 0)
    if annotated == 0:
        raise LogicPowerError("the VCD annotated no pin of the netlist")
    return {"pins": sum(counts.values()), "annotated": annotated}


def logic_power(where):
    """Power (W) of the synthesised logic in lock at FREQ 10.0, with the synthesis and annotation figures."""
    where = Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    libs = libraries(where)
    netlist, cells = synthesise(where, libs)
    vcd, locked_ns = simulate_activity(where, netlist)
    return sta_power(where, libs, netlist, vcd) | {"cells": cells, "locked_ns": locked_ns}


def main():
    where = Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1]) / "logic"
    found = logic_power(where)
    print(f"power_logic_mw = {found['total'] * 1e3:.4f}")
    for name in ("internal", "switching", "leakage"):
        print(f"logic_{name}_mw = {found[name] * 1e3:.4f}")
    print(f"logic_cells = {found['cells']}")
    print(f"logic_annotated_pins = {found['annotated']}")
    print(f"logic_pins = {found['pins']}")
    print(f"logic_locked_ns = {found['locked_ns']}")


if __name__ == "__main__":
    try:
        main()
    except LogicPowerError as failure:
        print(f"logic power failed: {failure}", file=sys.stderr)
        sys.exit(1)
