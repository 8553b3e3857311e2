#!/usr/bin/env python3
import gzip
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

TOP = "gazfa_logic"

# The platform's typical views of the RVT and LVT cells that the flow places (ASAP7_USE_VT), the
# TC_NLDM_LIB_FILES of the platform's config.mk with PLACEHOLDER set to R and L.
LIBRARIES = [f"asap7sc7p5t_{name}_{vt}VT_TT_nldm_{date}" for vt in ("R", "L") for name, date in
             [("SEQ", "220123.lib"), ("SIMPLE", "211120.lib.gz"), ("AO", "211120.lib.gz"), ("OA", "211120.lib.gz"),
              ("INVBUF", "220122.lib.gz")]]
MODELS = ["asap7sc7p5t_SEQ_RVT_TT_220101.v", "asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "asap7sc7p5t_AO_RVT_TT_201020.v",
          "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v"]
PRIMITIVE = re.compile(r"(?ms)^\s*primitive\b.*?^\s*endprimitive\b[^\n]*\n?")
PHYSICAL_CELLS = ["TAPCELL*", "FILLER*", "DECAP*"]  # no logic and no Verilog model

# CLOCKS IN LOCK AT FREQ 10.0 (ps, the library's unit)
REF_PERIOD = 4000
QUARTER_PERIOD = 2000
FB_DELAY = 3                  # FB rises a few ps after REF in lock
QUARTER_OFFSET = 730          # any fixed phase, since QUARTER comes from the ring
RESET_RELEASE = 10_000
LOCK_LIMIT = 6_000_000        # past the sequencer's own lock timeout
ACTIVITY_CYCLES = 500         # REF cycles of activity recorded in lock, 2 us

FLOW_CORES = 1
FLOW_MINUTES = 60
NETLIST_MINUTES = 5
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
    """Plain copies of the typical libraries in the run folder."""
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


def tool(command, where, name, minutes, environment=None, log_folder=None):
    """Run a tool in the folder, its output to NAME.log there or in log_folder; the log's text, or a failure
    naming the log."""
    log = Path(log_folder or where) / f"{name}.log"
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(command, cwd=where, env=environment, stdin=subprocess.DEVNULL, stdout=output,
                                       stderr=subprocess.STDOUT, start_new_session=True)
    except FileNotFoundError:
        raise LogicPowerError(f"{command[0]} is not installed") from None
    try:
        code = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        # The flow's make leaves OpenROAD and Yosys behind unless its whole group is stopped
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise LogicPowerError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    text = log.read_text(errors="replace")
    if code != 0:
        raise LogicPowerError(f"{command[0]} failed with code {code}, see {log}")
    return text


def count(text, name):
    """The number on the one line `NAME number` that a Tcl script of this bench printed."""
    found = re.findall(rf"(?m)^{name} (\S+)\s*$", text)
    if len(found) != 1:
        raise LogicPowerError(f"{len(found)} {name} lines in the OpenROAD output, not one")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) == 0:
        raise LogicPowerError(f"unreadable {name} line {found[0]!r} in the OpenROAD output")
    return int(found[0])


# PLACED LOGIC WITH ITS CLOCK TREE
def clock_tree(where):
    """Run the flow from the RTL through the clock tree in the run folder; the database 4_cts.odb."""
    work = where / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    for name in ("openroad", "yosys"):
        if not shutil.which(name):
            raise LogicPowerError(f"{name} is not installed")
    if not os.environ.get("FLOW_HOME"):
        raise LogicPowerError("FLOW_HOME is not set, so the flow cannot run")
    tool(flow.make_command(["cts"], FLOW_CORES, work), ROOT, "flow", FLOW_MINUTES, flow.make_environment(),
         log_folder=where)
    database = work / "results" / "asap7" / TOP / "base" / "4_cts.odb"
    if not database.is_file() or database.stat().st_size == 0:
        raise LogicPowerError(f"the flow left no 4_cts.odb, see {where / 'flow.log'}")
    return database


def netlist_script(database, netlist):
    patterns = " ".join(PHYSICAL_CELLS)
    return "\n".join([
        f"read_db {database}",
        "set cells 0",
        "foreach instance [[ord::get_db_block] getInsts] {",
        "  set master [[$instance getMaster] getName]",
        "  set physical 0",
        f"  foreach pattern {{{patterns}}} {{",
        "    if {[string match $pattern $master]} { set physical 1 }",
        "  }",
        "  if {!$physical} { incr cells }",
        "}",
        'puts "CELLS $cells"',
        f"write_verilog -remove_cells {{{patterns}}} {netlist}",
        "exit",
    ]) + "\n"


def write_netlist(where, database):
    """Gate-level netlist of the database without its physical-only cells, and the number of its instances."""
    netlist = where / "netlist.v"
    netlist.unlink(missing_ok=True)
    (where / "netlist.tcl").write_text(netlist_script(database, netlist))
    text = tool(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "netlist.tcl"], where, "netlist",
                NETLIST_MINUTES)
    cells = count(text, "CELLS")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise LogicPowerError("OpenROAD wrote no netlist of the globally routed logic")
    return netlist, cells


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


def cell_models(where):
    """The platform's RVT cell models, and LVT copies of them written to the run folder.

    The platform ships Verilog models of the RVT cells only. An LVT cell has the same function, so its
    model is the RVT one renamed, without the primitives that the RVT files already define."""
    models = [platform() / "verilog" / "stdcell" / name for name in MODELS]
    for path in models:
        if not path.is_file():
            raise LogicPowerError(f"no cell model {path}")
    copies = []
    for path in models:
        text = PRIMITIVE.sub("", path.read_text(errors="replace")).replace("_ASAP7_75t_R", "_ASAP7_75t_L")
        if "_ASAP7_75t_L" not in text:
            raise LogicPowerError(f"no cell of {path.name} could be renamed to LVT")
        copy = Path(where) / path.name.replace("_RVT_", "_LVT_")
        copy.write_text(text)
        copies.append(copy)
    return models + copies


def simulate_activity(where, netlist):
    (where / "power_tb.v").write_text(testbench())
    models = cell_models(where)
    tool(["iverilog", "-g2012", "-o", "power_tb.vvp", "power_tb.v", str(netlist), *map(str, models)],
         where, "iverilog", SIMULATION_MINUTES)
    text = tool(["vvp", "-n", "power_tb.vvp"], where, "vvp", SIMULATION_MINUTES)
    found = dict(re.findall(r"(?m)^(\w+) = (\d+)\s*$", text))
    if found.get("locked") != "1":
        raise LogicPowerError("the gate-level logic did not lock in its testbench")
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


def netlist_design(netlist, top):
    return [f"read_verilog {netlist}", f"link_design {top}"]


def placed_design(database):
    """Tcl that loads the database after CTS and puts its clock tree and the placement's wire estimate into the
    timing graph."""
    return [f"read_db {database}"], [
        "set_propagated_clock [all_clocks]",
        f"source {platform() / 'setRC.tcl'}",
        'if {[llength [get_cells -quiet clkbuf_*]] == 0} { error "the database holds no clock tree" }',
        "estimate_parasitics -placement",
    ]


def routed_design(database):
    """Tcl that loads a globally routed database and puts its clock tree and wires into the timing graph."""
    return [f"read_db {database}"], [
        "set_propagated_clock [all_clocks]",
        f"source {platform() / 'setRC.tcl'}",
        'if {![grt::have_routes]} { error "the database holds no global routes" }',
        "estimate_parasitics -global_routing",
    ]


def extracted_design(database, spef):
    """Tcl that loads the routed database with the parasitics extracted from its detailed routes."""
    return [f"read_db {database}"], ["set_propagated_clock [all_clocks]", f"read_spef {spef}"]


def sta_script(libs, design, vcd, scope, clocks, parasitics=()):
    """Clocks at their lock periods, then the VCD's activity and the power report.

    The flow's SDC times FB at 1670 ps, the fastest band at the fast corner, so the clocks are made
    here at the periods that they have in lock at FREQ 10.0."""
    lines = [f"read_liberty {path}" for path in libs] + list(design)
    lines += [f"create_clock -name {name} -period {period} [get_ports {name}]" for name, period in clocks.items()]
    if len(clocks) > 1:
        lines.append("set_clock_groups -asynchronous " + " ".join(f"-group {name}" for name in clocks))
    lines += list(parasitics)
    lines += [f"read_vcd -scope {scope} {vcd}", 'puts "ANNOTATION"', "report_activity_annotation",
              'puts "POWER"', "report_power -digits 6", "exit"]
    return "\n".join(lines) + "\n"


def sta_power(where, libs, design, vcd, scope="power_tb/dut", clocks=CLOCKS, parasitics=(), program="sta"):
    """The power of the design with the VCD's activity, and how many pins the VCD annotated.

    program is sta for a netlist on its own, or openroad for a database and its wires."""
    where = Path(where).resolve()
    (where / "power.tcl").write_text(sta_script(libs, design, vcd, scope, clocks, parasitics))
    options = ["-threads", "1"] if program == "openroad" else []
    text = tool([program, "-no_init", "-no_splash", *options, "-exit", "power.tcl"], where, program, STA_MINUTES)
    if "ANNOTATION" not in text or "POWER" not in text:
        raise LogicPowerError(f"{program} stopped before its reports")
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


def layout_power(where, libs, database, wires):
    """Power (W) of one database of the flow with its own netlist's activity, in lock at FREQ 10.0. wires
    turns the database into the Tcl that loads it with its parasitics."""
    where = Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    netlist, cells = write_netlist(where, database)
    vcd, locked_ns = simulate_activity(where, netlist)
    design, parasitics = wires(database)
    found = sta_power(where, libs, design, vcd, parasitics=parasitics, program="openroad")
    return found | {"cells": cells, "locked_ns": locked_ns}


def logic_power(where):
    """Power (W) of the placed logic with its clock tree, in lock at FREQ 10.0."""
    where = Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    libs = libraries(where)
    database = clock_tree(where)
    return layout_power(where, libs, database, placed_design)


def wire_sources(results):
    """The three wire loads of one flow run's results folder: placement after CTS, global routes, and the
    detailed route's extracted parasitics."""
    results = Path(results).resolve()
    needed = ["4_cts.odb", "5_1_grt.odb", "6_final.odb", "6_final.spef"]
    missing = [name for name in needed if not (results / name).is_file()]
    if missing:
        raise LogicPowerError(f"the flow run {results} has no {', '.join(missing)}")
    return {"placement": (results / "4_cts.odb", placed_design),
            "global_routes": (results / "5_1_grt.odb", routed_design),
            "extracted": (results / "6_final.odb", lambda database: extracted_design(database,
                                                                                      results / "6_final.spef"))}


def compare(results, where):
    """The logic's power from each wire load of a finished flow run, each with its own netlist's activity."""
    where = Path(where).resolve()
    libs = libraries(where)
    return {name: layout_power(where / name, libs, database, wires)
            for name, (database, wires) in wire_sources(results).items()}


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--compare":
        found = compare(sys.argv[2], sys.argv[3])
        for name, figures in found.items():
            for part in ("total", "internal", "switching", "leakage"):
                print(f"{name}_{part}_mw = {figures[part] * 1e3:.4f}")
            print(f"{name}_cells = {figures['cells']}")
            print(f"{name}_annotated_pins = {figures['annotated']} of {figures['pins']}")
        for name in ("placement", "global_routes"):
            print(f"{name}_over_extracted = {found[name]['total'] / found['extracted']['total']:.4f}")
        return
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
