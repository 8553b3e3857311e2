#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "datasheet.md"

# SOURCE OF EACH BENCH
SOURCES = {
    "ring": "schematic",
    "spacing": "schematic",
    "synth": "schematic",
    "synth_release": "schematic",
    "regulator": "schematic",
    "power": "schematic and OpenSTA",
    "model": "model",
    "loop": "schematic",
    "logic": "RTL",
    "flow": "routed layout",
}
SOURCE_BY_FIGURE = {"loop.model_error_pct": "schematic and model"}
PLAN_KVCO_GHZ_PER_V = 3.0
PLAN_DRIFT_PCT = 3.0
WINDOW = (0.35, 0.50)
TILES = 1000
BANDS = 16
YIELD = 0.999


class DatasheetError(Exception):
    pass


# READING A RUN
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


class Log:
    """Figures of one command.log, each with the text that the bench printed.

    A name = value line whose value is no finite number, or a name printed twice, fails when the sheet
    asks for that name. Other tools' lines in the same log (ngspice, OpenROAD) then never stop the sheet."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise DatasheetError(f"{self.path}: missing")
        self.figures = {}
        self.faults = {}
        self.lines = self.path.read_text().splitlines()
        for number, line in enumerate(self.lines, 1):
            match = FIGURE_LINE.match(line)
            if match is None:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                self.faults[name] = f"{self.path}:{number}: unparsed figure line {line!r}"
                continue
            if not math.isfinite(value):
                self.faults[name] = f"{self.path}:{number}: {name} is not a finite number"
            elif name in self.figures:
                self.faults[name] = f"{self.path}:{number}: {name} printed twice"
            else:
                # ngspice's .meas prints in exponent form
                self.figures[name] = (value, f"{value:.4g}" if "e" in text.lower() else text)

    def figure(self, name):
        if name in self.faults:
            raise DatasheetError(self.faults[name])
        if name not in self.figures:
            raise DatasheetError(f"{self.path}: no figure {name}")
        return self.figures[name]

    def value(self, name):
        return self.figure(name)[0]

    def text(self, name):
        return self.figure(name)[1]

    def has(self, name):
        return name in self.figures or name in self.faults

    def names(self):
        return set(self.figures) | set(self.faults)


class Run:
    """A sign-off run folder (build/signoff/gazfa) and the corners of its configuration."""

    def __init__(self, folder, corners):
        self.folder = Path(folder)
        self.corners = corners
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder}: no spec folder, so this is not a sign-off run folder")
        self.values = read_values(self.folder / "spec" / "values.csv", corners)
        self.report = read_report(self.folder / "report.json")
        self.logs = {}

    def log_path(self, bench, corner):
        """A command bench's command.log, or a deck bench's run.log, where signoff writes what it printed."""
        folder = self.folder / "spec" / bench / corner
        return folder / "run.log" if (folder / "run.log").is_file() and not (folder / "command.log").is_file() \
            else folder / "command.log"

    def log(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            self.logs[key] = Log(self.log_path(bench, corner))
        return self.logs[key]

    def has_log(self, bench, corner):
        return self.log_path(bench, corner).is_file()

    def value(self, bench, corner, name):
        return self.log(bench, corner).value(name)

    def text(self, bench, corner, name):
        return self.log(bench, corner).text(name)


def read_values(path, corners):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    values = {}
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: unparsed line {','.join(fields)!r}")
        row, where, text, unit, netlist = fields
        if where not in corners:
            raise DatasheetError(f"{path}:{number}: unknown corner {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unparsed value {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {row} is not a finite number")
        if (row, where) in values:
            raise DatasheetError(f"{path}:{number}: {row} at {where} given twice")
        values[(row, where)] = {"value": value, "text": text, "unit": unit, "netlist": netlist}
    return values


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"]["notes"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    status = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise DatasheetError(f"{path}: unreadable row {item!r}")
        status[item["name"]] = {"status": item["status"], "text": item.get("text", ""),
                                "pending": item.get("pending")}
    for note in notes:
        match = re.match(r"stretch row (\w+), ([^:]+):", note)
        if match:
            status[match.group(1)] = {"status": "stretch", "text": match.group(2), "pending": None}
    return {"verdict": verdict, "status": status, "figures": report.get("figures", {})}


# CONFIGURATION
def read_configuration(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, "rb") as handle:
        top = tomllib.load(handle)
    parts = []
    if "include" in top:
        included = ROOT / top["include"]
        if not included.is_file():
            raise DatasheetError(f"{path}: included {top['include']} is missing")
        with open(included, "rb") as handle:
            parts.append(tomllib.load(handle))
    parts.append(top)
    corners, rows = [], []
    for part in parts:
        corners += part.get("corner", [])
        rows += part.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
    return corners, rows


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


# COMMITTED DOCUMENTS
def rst_section(text, title, name):
    """Lines of the reST section with this title, up to the next title of any level."""
    lines = text.splitlines()
    for index in range(len(lines) - 1):
        underline = lines[index + 1]
        if lines[index].strip() == title and underline and set(underline) <= set("=-~^") \
                and len(underline) >= len(title):
            body = []
            for position in range(index + 2, len(lines)):
                following = lines[position + 1] if position + 1 < len(lines) else ""
                if following and set(following) <= set("=-~^") and len(following) >= len(lines[position].strip()) \
                        and lines[position].strip():
                    break
                body.append(lines[position])
            return body
    raise DatasheetError(f"{name}: no section {title!r}")


def rst_list_table(lines, name):
    """First list-table in the lines, as a header row and body rows of equal length."""
    rows, inside = [], False
    for line in lines:
        if line.strip().startswith(".. list-table::"):
            if inside:
                break
            inside = True
            continue
        if not inside:
            continue
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") or line.rstrip() == "     -":
            if not rows:
                raise DatasheetError(f"{name}: a cell before the first row of a table")
            rows[-1].append(line[len("     -"):].strip())
        elif rows and line.strip() and not line.startswith("   "):
            break
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise DatasheetError(f"{name}: unparsed list-table")
    return rows[0], rows[1:]


def markdown_table(lines, first_cell, name):
    """Header and rows of the markdown table whose header starts with first_cell."""
    for index, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first_cell:
            header, rows = cells, []
            for row_line in lines[index + 2:]:
                if not row_line.startswith("|"):
                    break
                row = [cell.strip() for cell in row_line.strip().strip("|").split("|")]
                if len(row) != len(header):
                    raise DatasheetError(f"{name}: unparsed table line {row_line!r}")
                rows.append(row)
            return header, rows
    raise DatasheetError(f"{name}: no table starting with {first_cell!r}")


def document(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path.read_text()


SUPPLY_RUN = {"command": str, "commit": str, "seed": int, "seed_commit": str, "step_mv": float, "edge_ps": float,
              "source_ohm": float, "limit_ps": float}
SUPPLY_FIGURES = ["step_at_pin_mv", "down_change_ps", "up_change_ps", "down_ps_per_mv", "up_ps_per_mv",
                  "period_before_ps", "min_period_ps", "allowed_step_mv", "cpu_minutes"]


def supply_record(path, corners):
    """The synth bench's supply-step figures at every corner, and the run that made them."""
    try:
        record = tomllib.loads(document(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path.name}: unreadable ({error})") from None
    for key, kind in SUPPLY_RUN.items():
        value = record.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float) if kind is float else kind):
            raise DatasheetError(f"{path.name}: no {key} of the run")
    for corner in corners:
        figures = record.get(corner)
        if not isinstance(figures, dict):
            raise DatasheetError(f"{path.name}: no figures at {corner}")
        for name in SUPPLY_FIGURES:
            value = figures.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{path.name}: {name} at {corner} is not a finite number")
    return record


def crossing_rows(path):
    return rst_list_table(rst_section(document(path), "Rows", path.name), path.name)


def crossing_bench(path, bench):
    header, rows = rst_list_table(rst_section(document(path), bench, path.name), path.name)
    return header, {row[0].strip("`"): row[1:] for row in rows}


def wire_rows(path):
    text = document(path)
    match = re.search(r"were made at commit (\w+)", text)
    if not match:
        raise DatasheetError(f"{path}: the commit of the 0.30 fF runs is not given")
    header, rows = rst_list_table(rst_section(text, "Rows", path.name), path.name)
    return match.group(1), header, rows


def dither_table(path):
    """Header, rows and the paired run (command, commit) of the dither results in the noise budget."""
    text = document(path)
    header, rows = markdown_table(text.splitlines(), "Figure (FREQ 10.1, word 0xA1999A, D = 0.1)", path.name)
    match = re.search(r"`(python3 model/interleaving.py --mode paired[^`]*)` at commit (\w+)", text)
    if not match:
        raise DatasheetError(f"{path.name}: the run of the paired dither is not named")
    return header, {row[0]: row[1:] for row in rows}, match.groups()


# NUMBERS
def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def part_fraction(sigma, limit, systematic):
    """Share of parts with any of the adjacent spacings off by more than limit, each Gaussian and independent."""
    if not sigma > 0:
        raise DatasheetError("the spacing sigma must be positive")
    inside = 1.0
    for offset in systematic:
        inside *= 1 - gaussian_tail((limit - offset) / sigma) - gaussian_tail((limit + offset) / sigma)
    return 1 - inside


def band_table(log):
    """VCTRL points (V) and a frequency row (GHz) for each band, from the table that the ring bench prints."""
    header = None
    curves = {}
    for line in log.lines:
        fields = line.split()
        if fields and fields[0] == "band" and len(fields) > 1 and fields[1].endswith("V"):
            header = [float(field[:-1]) for field in fields[1:] if re.fullmatch(r"\d+\.\d+V", field)]
            continue
        if header is None or not fields or not fields[0].isdigit():
            if header is not None and curves:
                break
            continue
        if len(fields) != len(header) + 3:
            raise DatasheetError(f"{log.path}: unparsed band line {line!r}")
        curves[int(fields[0])] = [float(value) for value in fields[1:1 + len(header)]]
    if header is None or len(header) < 2:
        raise DatasheetError(f"{log.path}: no band table")
    if sorted(curves) != list(range(BANDS)):
        raise DatasheetError(f"{log.path}: the band table holds bands {sorted(curves)}, not 0 to {BANDS - 1}")
    for band, row in curves.items():
        if any(later <= earlier for earlier, later in zip(row, row[1:])):
            raise DatasheetError(f"{log.path}: band {band} does not rise with VCTRL")
    return header, curves


def seed_table(log):
    """Spacings (ps) by seed and the nominal row, from the table that the spacing bench prints."""
    seeds, nominal, header_seen = {}, None, False
    for line in log.lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "seed" and "ph0-1" in fields:
            header_seen = True
            continue
        if not header_seen:
            continue
        if re.fullmatch(r"spacing-\d+", fields[0]):
            if len(fields) != 12 or fields[1] == "failed:":
                raise DatasheetError(f"{log.path}: unparsed seed line {line!r}")
            seeds[fields[0]] = [float(value) for value in fields[2:10]]
        elif fields[0] == "nominal":
            if len(fields) != 11:
                raise DatasheetError(f"{log.path}: unparsed nominal line {line!r}")
            nominal = [float(value) for value in fields[2:10]]
    if not seeds or nominal is None:
        raise DatasheetError(f"{log.path}: no seed table with a nominal row")
    return seeds, nominal


def spread(seeds, nominal):
    """Sample sigma of every adjacent spacing about its nominal, and the same with each seed's sum held."""
    offsets = [value - base for spacing in seeds.values() for value, base in zip(spacing, nominal)]
    if len(seeds) < 2:
        raise DatasheetError("the spread needs two or more seeds")
    mean = sum(offsets) / len(offsets)
    sample = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    held = math.sqrt(sum(value ** 2 for value in offsets) / (len(seeds) * 7))
    return sample, held


def margin(row, value):
    """Distance to the limit in the row's unit, negative when missed; the nearer limit for a two-sided row."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst_margin(row, values):
    """Least margin and its corner; on a tie the corner that comes first."""
    if not values:
        raise DatasheetError(f"row {row['name']}: no value to take a margin from")
    least = None
    for corner, value in values.items():
        distance = margin(row, value)
        if least is None or distance < least[0]:
            least = (distance, corner)
    return least


def number(value, digits=3):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa} x 10^{int(exponent)}"
    return text


def span(values, style, unit=""):
    low, high = format(min(values), style), format(max(values), style)
    return f"{low}{unit}" if low == high else f"{low}{unit} to {high}{unit}"


def with_unit(text, unit):
    if text.startswith("not "):
        return text
    return f"{text} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return with_unit(f"{row['min']:g} to {row['max']:g}", unit)
    if "min" in row:
        return with_unit(f">= {row['min']:g}", unit)
    return with_unit(f"<= {row['max']:g}", unit)


def bench_of(row):
    return row["figure"].split(".")[0]


def source_of(row, run):
    figure = row["figure"]
    if figure in SOURCE_BY_FIGURE:
        return SOURCE_BY_FIGURE[figure]
    bench = bench_of(row)
    netlists = {entry["netlist"] for (name, _), entry in run.values.items() if name == row["name"]}
    if "extracted" in netlists:
        return "extracted layout"
    if bench in SOURCES:
        return SOURCES[bench]
    # A transistor bench added later is the schematic's, as signoff records it.
    if netlists == {"schematic"}:
        return "schematic"
    raise DatasheetError(f"row {row['name']}: no source is known for bench {bench}")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"a table row of {len(row)} cells under {len(header)} headings")
        lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
    return lines


# SECTIONS
def introduction(context):
    run = context["run"]
    return [
        "# GAZFA datasheet",
        "",
        "GAZFA is the clock of one tile of a many-tile accelerator. An integer-N charge-pump PLL multiplies a "
        "250 MHz reference by 10, and the eight phases of its 2.5 GHz ring oscillator, 50 ps apart, feed a "
        "flying-adder synthesizer. The synthesizer gives the tile a clock of period FREQ x 50 ps for FREQ from "
        "10.0 to 15.999999 (2.0 GHz down to 1.25 GHz), and a new FREQ takes effect on the next output cycle "
        "while the PLL stays locked. From reset the IP precharges its loop filter, searches the 16 bands of "
        "the ring against the reference, locks and raises LOCKED, and it watches for a lost lock and a lost "
        "reference.",
        "",
        "The design is pre-layout on the ASAP7 low-threshold FinFET models (nmos_lvt, pmos_lvt) at 0.7 V +-5% "
        "from -20 C to 110 C. Nothing analog is drawn, so a wire load of 0.15 fF on every local net stands in "
        "for layout. Every figure below names its source:",
        "",
        "- schematic: a transistor bench of the SPICE netlists in ngspice, pre-layout,",
        "- model: the behavioural loop fitted at the corner to transistor benches of the blocks, with the "
        "control logic co-simulated in Icarus,",
        "- RTL: the logic in Icarus,",
        "- routed layout: the logic through the OpenROAD flow,",
        "- OpenSTA: the power of the logic as the flow places it and builds its clock tree, with the placement's wire estimate and its simulated activity.",
        "",
        f"Unless a table names another run, every figure comes from the sign-off run of commit "
        f"{context['commit']}, made by `{context['command']}`, whose verdict was SIGNOFF {run.report['verdict']}. "
        "Its figures are read from the run folder (spec/values.csv, report.json and each bench's "
        "spec/BENCH/CORNER/command.log), and `signoff sim signoff/gazfa.toml BENCH --corner CORNER` repeats "
        "one bench of it.",
        "",
    ]


def corners_section(context):
    rows = []
    for corner in context["corners"]:
        parameters = corner.get("params", {})
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     f"{parameters.get('rscale', 1):g}, {parameters.get('cscale', 1):g}",
                     f"{parameters.get('cwire', 0) * 1e15:g} fF",
                     f"{parameters.get('vtsigma', 0) * 1e3:g} mV"])
    return ["## Corners", ""] + table(
        ["Corner", "Process", "Supply", "Temperature", "R and C scale", "Wire load", "Vt sigma (one fin, 20 nm)"],
        rows) + [
        "",
        "A device of nfin fins and length L takes the threshold sigma divided by sqrt(nfin x L / 20 nm). "
        "Resistors and capacitors are ideal, scaled by the corner's spread.",
        "",
    ]


PINS = [
    ("VDD, VSS", "supply", "0.7 V +-5%"),
    ("REF", "in", "250 MHz reference"),
    ("EN", "in", "Enables the bias cell and the regulator"),
    ("RSTB", "in", "Asynchronous reset, active low, released on the second edge of each clock"),
    ("WRITE", "in", "Register write strobe, sampled on the rising edge of REF"),
    ("ADDRESS[2:0]", "in", "Register address"),
    ("WRITE_DATA[23:0]", "in", "Register write data"),
    ("READ_DATA[23:0]", "out", "The register at ADDRESS, combinational"),
    ("CLK_OUT", "out", "Tile clock, period FREQ x 50 ps"),
    ("QUARTER", "out", "CLK_OUT / 4, which also clocks the synth logic"),
    ("LOCKED", "out", "Loop locked"),
    ("REF_LOST", "out", "Reference lost, raised in the FB domain so that it works without REF"),
    ("SAFE", "out", "High while the loop is not locked, when CLK_OUT is the ring frequency halved"),
    ("VCTRL", "out", "Control voltage, for test only"),
]

# Checked against rtl/registers.sv by tests/test_datasheet.py.
REGISTERS = [
    (0, "CONTROL", "[0] enable", "1", "Starts the calibration, clearing it stops the loop"),
    (0, "CONTROL", "[1] auto_relock", "1", "Relock by itself after a loss of lock"),
    (0, "CONTROL", "[2] dither_enable", "0", "Dither on the fraction"),
    (0, "CONTROL", "[3] ramp_enable", "0", "FREQ moves to a new word by RAMP steps"),
    (0, "CONTROL", "[4] band_override", "0", "BAND register in place of the band search"),
    (0, "CONTROL", "[5] relock", "0", "Write 1 for a whole new calibration, reads 0"),
    (0, "CONTROL", "[6] dither_paired", "0", "Paired dither in place of the independent one"),
    (1, "STATUS", "[0] locked", "0", "Read only"),
    (1, "STATUS", "[1] lost_lock", "0", "Sticky, cleared by writing 1"),
    (1, "STATUS", "[2] calibration_failed", "0", "Band search or lock timeout failed"),
    (1, "STATUS", "[3] ref_lost", "0", "Sticky, cleared by writing 1"),
    (1, "STATUS", "[4] freq_refused", "0", "Sticky, a FREQ write with I below 10 was refused"),
    (1, "STATUS", "[11:8] band", "8", "Band in use"),
    (1, "STATUS", "[15:12] state", "0", "Sequencer state (table below)"),
    (2, "FREQ", "[23:20] I, [19:0] r", "0xA00000", "FREQ = I + r / 2^20, 10.0 at reset"),
    (3, "RAMP", "[4:0] k", "14", "Ramp step of 2^k LSBs of r each logic cycle"),
    (4, "DITHER", "[19:0] D", "0", "Dither magnitude in LSBs of r"),
    (5, "BAND", "[3:0] code", "0", "Override code, 0 is the fastest band"),
    (6, "REACH", "[7:0] counts", "24", "Largest count error of 64 at which an end code is still accepted"),
]

STATES = [
    (0, "OFF", "enable clear"),
    (1, "PRECHARGE", "filter held at VHOLD for 100 REF cycles (0.4 us), pump off"),
    (2, "SEARCH", "binary band search and the final pair, 275 REF cycles (1.1 us)"),
    (3, "SETTLE", "loop closed, waiting for lock, 500 REF cycles (2 us) at most"),
    (4, "LOCK", "locked, SAFE low"),
    (5, "FAILED", "calibration failed, pump off, SAFE and HOLD high"),
    (6, "LOST", "lock lost with auto_relock clear, waiting for CONTROL.relock"),
    (7, "SAFE_WAIT", "SAFE high for 8 REF cycles (32 ns) before any change of BAND, HOLD or PUMP_EN"),
]


def interface_section(context):
    lines = ["## Pins", ""]
    lines += table(["Pin", "Direction", "Description"], [[f"`{pin}`" if pin != "VDD, VSS" else pin, direction, text]
                                                          for pin, direction, text in PINS])
    lines += [
        "",
        "The logic and the analog top meet on internal nets: the band code BAND[3:0], HOLD, PUMP_EN, "
        "the synthesizer word I[3:0] and C[3:0], and the divider output FB.",
        "",
        "## Registers",
        "",
        "The register port runs on REF. An event in the same cycle as a clear of its sticky bit wins.",
        "",
    ]
    lines += table(["Address", "Register", "Field", "Reset", "Description"],
                   [[str(address), name, field, reset, text] for address, name, field, reset, text in REGISTERS])
    lines += ["", "Address 7 reads 0. The sequencer states read in STATUS are:", ""]
    lines += table(["Code", "State", "Meaning"], [[str(code), name, text] for code, name, text in STATES])
    lines.append("")
    return lines


def per_corner(context, bench, name, scale=1.0, digits=None, corners=None):
    """Cells of one figure at every corner, 'not run' where the bench has no log at that corner."""
    run = context["run"]
    cells = []
    for corner in context["corner_names"]:
        if corners is not None and corner not in corners:
            cells.append("not run")
            continue
        if not run.has_log(bench, corner):
            raise DatasheetError(f"spec/{bench}/{corner}/command.log: missing")
        if scale == 1.0 and digits is None:
            cells.append(run.text(bench, corner, name))
        else:
            cells.append(number(run.value(bench, corner, name) * scale, digits or 4))
    return cells


def operation_section(context):
    run, names = context["run"], context["corner_names"]
    rule = lambda label, bench, name, unit, **options: [label] + [  # noqa: E731
        with_unit(cell, unit) for cell in per_corner(context, bench, name, **options)] + [SOURCES[bench]]
    synth_corners = [corner for corner in names if run.has_log("synth", corner)]
    lines = [
        "## Operation",
        "",
        "### Cold start and calibration",
        "",
        "With EN high and RSTB released, the sequencer holds both filter capacitors at VHOLD (0.607 x VDD) "
        "with the pump off, and after 100 REF cycles starts the band search. Four probes of 32 REF cycles "
        "find the slowest band that still counts fast at VHOLD, and that band and its neighbour are then "
        "counted over 64 REF cycles each. The count nearer 64 wins. The loop is then closed, and LOCKED "
        "rises after two windows of 32 REF cycles with exactly 32 FB edges. Calibration fails when the "
        "search ends at band 0 or 15 with the count still more than REACH counts on the wrong side of 64, "
        "or when lock is not reached within 2 us of the search, and the IP then parks in FAILED with the pump "
        "off and SAFE high.",
        "",
        "### Lock and loss of lock",
        "",
        "The FB count is sampled on the falling edge of REF, because in lock every FB edge sits on a rising "
        "edge. LOCKED rises after two windows of 32 REF cycles in a row with exactly 32 FB edges, 0.26 us at "
        "the earliest. Lock is lost after a window of 256 REF cycles off by more than one count (0.4%) or a "
        "net slip of two FB edges. The logic bench flags a ring 1% off after about 0.6 us and one 2.5% off "
        "after about 0.26 us.",
        "",
        "### SAFE and relock",
        "",
        "SAFE is low only in LOCK. While it is high the phase pointer steps 16 phases a cycle, so CLK_OUT is "
        "the ring frequency halved (at most 2.0 GHz for a ring up to 4 GHz), and the synth logic is held in "
        "reset. Every way out of LOCK passes SAFE_WAIT, which raises SAFE at once and keeps BAND, HOLD and "
        "PUMP_EN for 8 REF cycles, because the pointer takes SAFE through two flops on LOAD, 5 to 9 output "
        "cycles after it rises. After a loss of lock with auto_relock set, the IP runs a whole new "
        "calibration, precharge and search included, and otherwise it waits in LOST for CONTROL.relock. "
        "SAFE falls only at a LOAD edge, and with "
        "ramp_enable set the first word after it is the slowest (15.999999), from which the ramp moves to "
        "the target.",
        "",
        "### Lost reference",
        "",
        "The FB domain counts FB edges with no REF edge between them. On the eighth it raises REF_LOST, "
        "drops PUMP_EN so that C1 holds VCTRL, raises SAFE and drops LOCKED, all without REF. When REF "
        "returns the sequencer relocks.",
        "",
        "### Frequency words, ramp and dither",
        "",
        "A FREQ write crosses to the QUARTER domain by a toggle handshake. With ramp_enable clear the word is "
        "launched at the next QUARTER edge after it arrives, and the pointer loads it one output cycle later, "
        "so it sets the very next output cycle (synth.switch_cycles). With ramp_enable set, the launched word "
        "moves toward FREQ by 2^k LSBs of r each logic cycle (four output cycles), so a change of dF takes "
        "dF x 2^(20 - k) logic cycles. At the reset k of 14 the whole range takes 384 logic cycles, about "
        "1 us, and a k of 24 or more applies the word at once. A FREQ with I below 10 is refused and flagged, "
        "and the last good word stays in force.",
        "",
        "The dither adds an offset d to the fraction of each output cycle with |d| <= b = min(D, r, 1 - r), "
        "so every step is I or I + 1 phases, and FREQ = I exactly gets none. The offsets come from a 64-bit "
        "LFSR with a range symmetric about zero. Two modes are offered:",
        "",
        "- Independent (dither_paired = 0, the reset): every cycle takes its own offset. The carry pattern "
        "of a fraction such as 0.1 loses its period, so the fractional spur falls below the stretch limit, "
        "but the output's time error becomes a random walk. The mean over N cycles wanders by about "
        "b / sqrt(3N).",
        "- Paired (dither_paired = 1): each offset is followed by its negative. The mean over a group of four "
        "is exactly r and the time error stays within D of its undithered path, but the fractional spur "
        "stays.",
        "",
        "### Latencies",
        "",
    ]
    rows = [
        rule("Cold start, RSTB to LOCKED, band search included (model.lock_us)", "model", "lock_us", "us"),
        rule("RSTB to the first count window of the band search", "model", "first_window_us", "us"),
        rule("RSTB to the filter within 1 mV of VHOLD", "model", "precharge_us", "us"),
        rule("CONTROL.relock write to LOCKED again", "model", "relock_us", "us"),
        rule("Last REF edge to REF_LOST", "model", "ref_lost_latency_ns", "ns"),
        rule("VCTRL droop while REF is stopped", "model", "ref_lost_droop_mv", "mV"),
        rule("REF back to LOCKED again", "model", "ref_relock_us", "us"),
        rule("Lock held through a ramp from -20 C to 110 C after a cold lock (1 = held)", "model",
             "temperature_ramp_locked", ""),
        rule("Shortest QUARTER period while SAFE is high", "model", "quarter_min_safe_ns", "ns"),
        rule("Shortest QUARTER period in lock", "model", "quarter_min_locked_ns", "ns"),
        rule("Transistor loop settled within 5 ps after its phase step", "loop", "settle_ns", "ns"),
        rule("Output cycles from the hand-off of a new word to its period (synth.switch_cycles)", "synth",
             "switch_cycles", "", corners=synth_corners),
    ]
    lines += table(["Latency"] + names + ["Source"], rows)
    initial = ", ".join(f"{run.text('loop', corner, 'initial_error_ps')} ps at {corner}" for corner in names)
    logic = run.log("logic", names[0])
    cases = sorted(name for name in logic.names() if name.startswith("case_"))
    passed = [name for name in cases if logic.value(name) == 1]
    missed = [name[len("case_"):] for name in cases if logic.value(name) != 1]
    lines += [
        "",
        f"The transistor loop starts from its lock point with a phase error of {initial}. "
        f"The synth bench runs at {', '.join(synth_corners)} only, under mismatch. "
        f"The logic bench (RTL around a behavioural loop) passed {len(passed)} of {len(cases)} cases, among them "
        "a failing calibration, a stopped reference, loss of lock at 1% and 2.5% off, the ramp and both "
        "dither modes at r = 0.02, 0.98 and 0.1."
        + (f" It missed {', '.join(missed)}." if missed else ""),
        "",
    ]
    return lines


def row_figures(context, row):
    """Cells of one row at every corner, its worst margin, source and status, from the run."""
    run, names, pending = context["run"], context["corner_names"], context["pending"]
    corners = row.get("corners", names)
    key = f"gazfa:spec:{row['name']}"
    values, cells, skipped = {}, [], []
    for corner in names:
        entry = run.values.get((row["name"], corner))
        if entry is not None:
            values[corner] = entry["value"]
            cells.append(with_unit(check_against_log(context, row, corner, entry), row.get("unit", "")))
        elif corner not in corners:
            cells.append("not run")
            skipped.append(corner)
        elif key in pending:
            cells.append("not measured")
        else:
            raise DatasheetError(f"row {row['name']}: no figure at {corner} in spec/values.csv")
    if values:
        least, where = worst_margin(row, values)
        margin_cell = with_unit(f"{least:+.4g}", row.get("unit", "")) + f" ({where})"
    else:
        margin_cell = "none measured"
    return {"cells": cells, "skipped": skipped, "margin": margin_cell, "source": source_of(row, run),
            "status": row_status(row, run.report["status"], pending, key)}


def rows_section(context):
    body, notes = [], []
    for row in context["rows"]:
        figures = row_figures(context, row)
        if figures["skipped"]:
            notes.append(f"`{row['name']}` was not run at {' and '.join(figures['skipped'])}, because {row['reason']}.")
        name = f"`{row['name']}`" + (" (stretch)" if row.get("stretch") else "")
        body.append([name, row["about"], limit_text(row)] + figures["cells"]
                    + [figures["margin"], figures["source"], figures["status"]])
    lines = [
        "## Rows of the specification",
        "",
        "Each row of the specification and each project row of the sign-off configuration, with its value "
        "at every corner. The margin is the least distance to the limit over the corners, in the row's unit, "
        "and for a two-sided row the distance to the nearer limit. A stretch row gates nothing. The status "
        "is the sign-off run's own.",
        "",
    ]
    lines += table(["Row", "Figure", "Limit"] + context["corner_names"] + ["Worst margin", "Source", "Status"], body)
    lines += [""] + [f"- {note}" for note in notes] + [""]
    return lines


# README RESULTS
# README's table of results is written from the same run as the sheet, between these two lines.
README = ROOT / "README.md"
RESULTS_START = "<!-- results: written by tools/datasheet.py with the datasheet; edit the generator, not this table -->"
RESULTS_END = "<!-- end of results -->"


def results_table(context):
    body = []
    for row in context["rows"]:
        figures = row_figures(context, row)
        label = row["about"][0].upper() + row["about"][1:] + f" (`{row['figure']}`"
        label += ", stretch)" if row.get("stretch") else ")"
        body.append([label, limit_text(row)] + figures["cells"] + [figures["margin"], figures["source"]])
    lines = [RESULTS_START, "",
             f"Run: {context['command']} at commit {context['commit']} ({context['invocation']}).", ""]
    lines += table(["Row", "Limit"] + [name.capitalize() for name in context["corner_names"]]
                   + ["Worst margin", "Source"], body)
    return lines + ["", RESULTS_END]


def with_results(readme, context):
    """README's text with its results block written anew; both marker lines must be there, once each."""
    if readme.count(RESULTS_START) != 1 or readme.count(RESULTS_END) != 1:
        raise DatasheetError("README.md must hold the results block's first and last lines once each")
    head, rest = readme.split(RESULTS_START)
    _, tail = rest.split(RESULTS_END)
    return head + "\n".join(results_table(context)) + tail


def check_against_log(context, row, corner, entry):
    """Text of the figure as the bench printed it, which must be the value of values.csv.

    A figure that signoff recorded from elsewhere keeps the text of values.csv."""
    run = context["run"]
    recorded = run.report["figures"].get(f"spec.{row['name']}", {})
    if isinstance(recorded, dict) and recorded.get("recorded"):
        return entry["text"]
    bench, name = row["figure"].split(".", 1)
    printed = run.value(bench, corner, name)
    if not math.isclose(printed, entry["value"], rel_tol=1e-6, abs_tol=1e-9):
        raise DatasheetError(f"row {row['name']} at {corner}: values.csv has {entry['value']}, "
                             f"spec/{bench}/{corner}/command.log has {printed}")
    return run.text(bench, corner, name)


def row_status(row, status, pending, key):
    found = status.get(row["name"])
    reason = pending.get(key)
    if found is None:
        raise DatasheetError(f"row {row['name']}: no status in report.json")
    if found["status"] == "pass":
        text = "met"
    elif found["status"] == "stretch":
        text = found["text"].split(" on ")[0] + " (stretch, gates nothing)"
    elif found["status"] == "fail":
        text = f"not met ({found['text']})"
    else:
        text = found["status"]
    if reason:
        text += f", open item: {reason}"
    return text


def block_section(context):
    run, names = context["run"], context["corner_names"]

    # The model bench measures the blocks on transistors before it fits the model.
    def line(block, label, bench, name, unit, **options):
        source = "schematic" if bench == "model" else SOURCES[bench]
        return [block, label] + [with_unit(cell, unit) for cell in per_corner(context, bench, name, **options)] \
            + [f"{source}, {bench} bench"]

    typical_only = [names[0]]
    rows = [
        line("ring", "Gain in the band in use", "ring", "kvco_ghz_per_v", "GHz/V"),
        line("ring", "Drift at fixed VCTRL, -20 C to 110 C", "ring", "drift_pct", "%"),
        line("ring", "Band in use at 2.5 GHz", "ring", "band_in_use", ""),
        line("ring", "VCTRL at 2.5 GHz", "ring", "vctrl_lock_v", "V"),
        line("ring", "Largest spacing of adjacent bands at VHOLD", "ring", "band_spacing_pct", "%"),
        line("ring", "Least reach of any band from VHOLD (band_reach)", "ring", "band_reach_pct", "%"),
        line("ring", "2.5 GHz from the nearer band edge (band_overlap)", "ring", "band_overlap_pct", "%"),
        line("ring", "Slowest band at VHOLD, from 2.5 GHz", "ring", "slowest_band_error_pct", "%"),
        line("ring", "Fastest band at VHOLD, from 2.5 GHz", "ring", "fastest_band_error_pct", "%"),
        line("ring", "VCTRL below which the ring stops", "model", "stop_vctrl_v", "V"),
        line("pump", "Pump current", "model", "icp_ua", "uA"),
        line("pump", "Up and down mismatch", "model", "pump_mismatch_pct", "%"),
        line("pump", "Leakage with the pump off", "model", "pump_leak_na", "nA"),
        line("PFD", "Overlap of UP and DN in lock (reset pulse)", "model", "noise_pfd_overlap_ps", "ps"),
        line("PFD", "Phase error of the last reference cycle in lock, FB against REF (positive: FB late)",
             "loop", "final_error_ps", "ps"),
        line("PFD", "Worst phase error over the last 20 reference cycles", "loop", "worst_locked_error_ps", "ps"),
        line("filter", "R", "model", "filter_r_ohm", "ohm"),
        line("filter", "C1", "model", "filter_c1_pf", "pF"),
        line("filter", "C2", "model", "filter_c2_pf", "pF"),
        line("filter", "C1 hold switch", "model", "switch_c1_ohm", "ohm"),
        line("bias", "VHOLD", "model", "vhold_v", "V"),
        line("regulator", "Phase margin, worst over the loads from none to band 0", "regulator",
             "phase_margin_deg", "deg"),
        line("regulator", "Closed-loop peaking, worst load", "regulator", "peaking_db", "dB"),
        line("regulator", "VREG noise at 1 MHz, VHOLD", "regulator", "noise_425mv_1e6hz_nv", "nV/rtHz"),
        line("regulator", "VREG noise at 10 MHz, VHOLD", "regulator", "noise_425mv_1e7hz_nv", "nV/rtHz"),
        line("regulator", "Flicker corner, VHOLD", "regulator", "flicker_corner_425mv_khz", "kHz"),
        line("regulator", "Jitter from VREG noise, worst VCTRL (estimate)", "regulator", "jitter_estimate_ps", "ps"),
        line("regulator", "Pole of the VREG response, ring load at VHOLD", "regulator", "regulator_pole_mhz", "MHz"),
        line("regulator", "Start-up overshoot from a cold filter", "regulator", "startup_overshoot_mv", "mV"),
        line("divider", "Delay, clock to output", "model", "divider_delay_ps", "ps"),
        line("buffer", "Delay, ring phase to buffer output", "model", "buffer_delay_ps", "ps"),
        line("synthesizer", "Reset releases with a CLK_OUT edge but no mux edge, or a short high or low",
             "synth_release", "reset_release_faults", "", corners=typical_only),
        line("synthesizer", "Shortest CLK_OUT high time after a reset release", "synth_release",
             "reset_release_min_high_ps", "ps", corners=typical_only),
        line("synthesizer", "Shortest CLK_OUT low time after a reset release", "synth_release",
             "reset_release_min_low_ps", "ps", corners=typical_only),
    ]
    lines = ["## Block figures", "",
             "Figures of the blocks from the benches of the sign-off run. The model bench measures each block "
             "on its own transistor deck at the corner before it fits the behavioural loop, and those "
             "measurements are given here.", ""]
    lines += table(["Block", "Figure"] + names + ["Source"], rows)
    lines += [
        "",
        "The reset release runs in the sign-off at typical only. The band reach counts from VHOLD at the "
        "nominal 0.425 V, and the pump current and mismatch are those of the pump's DC deck at the lock "
        "point's VCTRL.",
        "",
    ]
    power = run.log("power", names[0])
    parts = [("ring", "power_ring_mw"), ("regulator", "power_regulator_mw"), ("buffers", "power_buffers_mw"),
             ("pump", "power_pump_mw"), ("PFD", "power_pfd_mw"), ("divider", "power_divider_mw"),
             ("bias", "power_bias_mw"), ("synthesizer cells", "power_synthesizer_mw"),
             ("logic (OpenSTA)", "power_logic_mw"), ("total", "total_mw")]
    lines += [f"Power of the whole IP in lock at FREQ 10.0 (2.0 GHz out), {names[0]} corner, power bench "
              "(schematic, each block on its own supply, and OpenSTA on the placed logic with its clock tree, "
              "the placement's wire estimate and its simulated activity):", ""]
    lines += table(["Block", "Power"], [[label, f"{power.text(name)} mW"] for label, name in parts])
    lines.append("")
    return lines


def supply_section(context):
    names = context["corner_names"]
    record = supply_record(context["documents"] / "supply_step.toml", names)
    limit = record["limit_ps"]

    def cells(name, unit, style=".2f", sign=""):
        return [f"{record[corner][name]:{sign}{style}} {unit}" for corner in names]

    rows = [
        ["VDD step at the IP's pin, down and up"] + cells("step_at_pin_mv", "mV", ".1f"),
        ["Change of the period holding the step, VDD down (largest)"] + cells("down_change_ps", "ps", sign="+"),
        ["Change of the period holding the step, VDD up (largest)"] + cells("up_change_ps", "ps", sign="+"),
        ["dT/dVDD, VDD down (largest)"] + cells("down_ps_per_mv", "ps/mV", ".3f", "+"),
        ["dT/dVDD, VDD up (largest)"] + cells("up_ps_per_mv", "ps/mV", ".3f", "+"),
        ["Shortest period before the steps"] + cells("period_before_ps", "ps"),
        ["Shortest period under the steps"] + cells("min_period_ps", "ps"),
        [f"Step within one cycle that keeps {limit:g} ps (linear)"] + cells("allowed_step_mv", "mV", ".1f"),
        ["CPU minutes of the run"] + cells("cpu_minutes", "min", ".1f"),
    ]
    allowed = {corner: record[corner]["allowed_step_mv"] for corner in names}
    worst = min(names, key=lambda corner: allowed[corner])
    under = [corner for corner in names if record[corner]["min_period_ps"] < limit]
    held = (f"every period stayed at or above {limit:g} ps" if not under else
            f"the shortest period fell under {limit:g} ps at {' and '.join(under)}")
    lines = [
        "## Supply sensitivity of the synthesizer",
        "",
        "The synthesizer cells and the eight phase buffers run on VDD, not on VREG (the cells through a low-pass "
        "of their own), so a step of VDD moves CLK_OUT's edges while the ring's phases hold. The synth bench's "
        "supply-step mode steps VDD by "
        f"{record['step_mv']:g} mV with {record['edge_ps']:g} ps edges through {record['source_ohm']:g} ohm at "
        "FREQ 10.0, down inside one output cycle and back up two groups later, once in each cycle position of a "
        f"group, on seed {record['seed']}, the synth bench's shortest seed in the sign-off run of commit "
        f"{record['seed_commit']}, trimmed to 2.5 GHz. The change is "
        "that of the period holding the step against the same position one group before. The figures are from the "
        f"schematic, `{record['command']}` at commit {record['commit']} (Supply step of the synthesizer, section "
        "Results).",
        "",
    ]
    lines += table(["Figure"] + names, rows)
    lines += [
        "",
        f"Under the {record['step_mv']:g} mV steps {held}. The supply noise that the synthesizer allows is a step "
        f"of at most {allowed[worst]:.0f} mV within one output cycle, at {worst}, scaled linearly from the "
        f"measured change of each position. The figures hold for seed {record['seed']} alone, and slower supply "
        "movement was not run.",
        "",
    ]
    return lines


def spacing_section(context):
    run, rows = context["run"], context["rows"]
    corner = context["corner_names"][0]
    log = run.log("spacing", corner)
    limit = next(row for row in rows if row["figure"] == "spacing.error_ps")["max"]
    seeds, nominal = seed_table(log)
    sample, held = spread(seeds, nominal)
    if log.has("random_sigma_ps"):
        sigma, label = log.value("random_sigma_ps"), "the bench's sigma"
        how = "as the spacing bench prints it (random_sigma_ps)"
    else:
        sigma, label = sample, "the sigma of the seed table"
        how = ("from the bench's seed table, as the sample standard deviation of every adjacent spacing less "
               "its value in the run without mismatch, over every seed")
    systematic = [value - 50.0 for value in nominal]
    estimates = [(label, sigma), ("the sigma with sums held", held)]
    error = 1 / math.sqrt(2 * len(seeds) * 7)
    target = 1 - YIELD ** (1 / TILES)
    needed = sigma_for(target, limit, systematic)
    body = [
        ["Seeds", str(len(seeds)), "schematic, spacing bench"],
        ["Worst adjacent spacing error over the seeds (spacing.error_ps)",
         f"{log.text('error_ps')} ps (seed {log.text('error_seed')}, ph{int(log.value('error_phase'))} to "
         f"ph{(int(log.value('error_phase')) + 1) % 8})", "schematic, spacing bench"],
        ["Systematic error, no mismatch", f"{log.text('systematic_error_ps')} ps", "schematic, spacing bench"],
        ["Random sigma of one adjacent spacing", f"{number(sigma, 4)} ps",
         "schematic, spacing bench" if log.has("random_sigma_ps") else "computed from the seed table"],
        ["Random sigma with each seed's eight spacings tied by their sum (sums held)", f"{number(held, 4)} ps",
         "computed from the seed table"],
    ]
    for name, value in estimates:
        fraction = part_fraction(value, limit, systematic)
        body.append([f"Share of parts with a spacing over {limit:g} ps, {name}",
                     f"{number(fraction, 3)} (1 in {number(1 / fraction, 3)})", "computed"])
        body.append([f"Chance that a chip of {TILES} tiles holds such a tile, {name}",
                     number(1 - (1 - fraction) ** TILES, 3), "computed"])
    body.append([f"Sigma at which a chip of {TILES} tiles holds none with {100 * YIELD:g}% probability",
                 f"{number(needed, 3)} ps", "computed"])
    lines = [
        "## Phase spacing under mismatch",
        "",
        f"The spacing bench runs the ring, its buffers and the divider at {corner} without mismatch and then "
        f"under {len(seeds)} fixed seeds of threshold offset (vtsigma {log.text('vtsigma_mv')} mV for one fin "
        "at 20 nm), with no trim. Every spacing is scaled to 2.5 GHz, so a small lock error drops out.",
        "",
    ]
    lines += table(["Figure", "Value", "Source"], body)
    higher = part_fraction(sigma * (1 + error), limit, systematic) / part_fraction(sigma, limit, systematic)
    lines += [
        "",
        f"The sigma is taken {how}. The second estimate divides the sum of squared offsets by 7 for each "
        "seed, because the eight spacings of a seed always add up to one period, and it is the pessimistic one.",
        "",
        f"The share of parts over the limit L = {limit:g} ps is",
        "",
        "    P = 1 - prod_k [1 - Q((L - m_k) / sigma) - Q((L + m_k) / sigma)],   k = 0..7",
        "",
        "where Q is the Gaussian upper tail and m_k the systematic error of spacing k in the run without "
        "mismatch. It assumes that:",
        "",
        "- each spacing error is Gaussian, with the same sigma for all eight spacings,",
        "- the eight spacings of a part are independent, while adjacent spacings share an edge and are in "
        "fact negatively correlated, so the product errs slightly high,",
        f"- the sigma of {len(seeds)} seeds is the population's. Its own standard error is about "
        f"{100 * error:.0f}%, and a sigma that much higher multiplies P by {higher:.1f}.",
        "",
        f"A chip of {TILES} tiles holds no tile over the limit with probability (1 - P)^{TILES}. The row is "
        "met on its seeds, but for a chip of many tiles the tail, not the worst seed, sets the yield.",
        "",
    ]
    return lines


def sigma_for(share, limit, systematic):
    """Sigma (ps) at which the share of parts over the limit is the given one, by bisection."""
    low, high = 1e-3, limit
    for _ in range(100):
        middle = (low + high) / 2
        if part_fraction(middle, limit, systematic) > share:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def noise_section(context):
    run, names = context["run"], context["corner_names"]
    lines = [
        "## Jitter and phase noise",
        "",
        "ngspice has no periodic noise analysis and its devices are silent in a transient, so every random "
        "figure here is an estimate from simulated sensitivities and device noise, shaped by the linear loop "
        "fitted at the corner. The jitter of a noiseless run is never given as random jitter.",
        "",
    ]
    parts = [("Ring (impulse sensitivity and .noise)", "noise_ring_ps"), ("Regulator", "noise_regulator_ps"),
             ("Filter resistor", "noise_filter_resistor_ps"), ("Pump and bias", "noise_pump_bias_ps"),
             ("Reference (assumed profile)", "noise_reference_ps"), ("Total (model.jitter_ps)", "jitter_ps")]
    lines += table(["Random jitter at 2.5 GHz, 10 kHz to 100 MHz"] + names + ["Source"],
                   [[label] + [f"{cell} ps" for cell in per_corner(context, "model", name)] + ["model"]
                    for label, name in parts])
    floor = {run.text("model", corner, "noise_reference_floor_dbc_hz") for corner in names}
    knee = {run.text("model", corner, "noise_reference_corner_mhz") for corner in names}
    if len(floor) != 1 or len(knee) != 1:
        raise DatasheetError("the reference profile differs between corners")
    floor, knee = floor.pop(), knee.pop()
    overlap = ", ".join(f"{run.text('model', corner, 'noise_pfd_overlap_ps')} ps" for corner in names)
    header, dither, (paired_command, paired_commit) = dither_table(context["documents"] / "noise_budget.md")
    paired_noise = dither_row(dither, "Phase noise of the dithered sequence at 1 MHz", header, "Paired")
    independent_noise = {run.value("model", corner, "noise_dither_noise_1mhz_dbc_hz") for corner in names}
    match = re.match(r"(-?[\d.]+) dBc/Hz", paired_noise)
    if not match or len(independent_noise) != 1:
        raise DatasheetError("noise_budget.md: unparsed paired phase noise, or the model's differs by corner")
    rise = independent_noise.pop() - float(match.group(1))
    paired_spur = dither_row(dither, "Largest spur with the dither (model.frac_spur_dbc)", header, "Paired")
    lines += [
        "",
        "Assumptions of the budget:",
        "",
        f"- The reference is a clean 250 MHz source with a phase noise floor of {floor} dBc/Hz and a 1/f corner "
        f"at {knee} MHz. It reaches the output multiplied by 10 (+20 dB) inside the loop bandwidth.",
        "- The ring's noise is that of one NAND gate frozen at 32 points of the cycle (.noise), weighted by the "
        "impulse sensitivity from 24 small charge kicks and multiplied by the eight gates. The band switches, "
        "the band capacitors' pull-ups and the buffers' own noise are left out.",
        "- The regulator's noise is the VREG noise of its .noise run with the ring as its DC load.",
        "- The filter resistor is 4kTR at the corner's temperature and spread.",
        f"- The pump and bias noise reaches VCTRL only while UP and DN overlap ({overlap} at "
        f"{', '.join(names)}), so white noise keeps that share of its power and flicker its square.",
        "- Each line is integrated from 10 kHz to 100 MHz, one-sided, through the fitted open loop with the "
        "regulator's pole and the PFD's half-period delay.",
        "",
        "Phase noise of the synthesizer with the dither on, at a fractional word. The figures come from the "
        "synth logic alone, so they are the same at every corner. The independent mode is the model bench's "
        f"(model), and the paired mode comes from `{paired_command}` at commit {paired_commit} (Noise budget "
        "document, section Deterministic book).",
        "",
    ]
    lines += table(["Figure (FREQ 10.1, D = 0.1)", "Independent", "Paired"], [
        ["Phase noise at 1 MHz from the carrier"] + [
            " / ".join(f"{cell} dBc/Hz" for cell in sorted(set(per_corner(context, "model",
                                                                          "noise_dither_noise_1mhz_dbc_hz"))))]
        + [paired_noise],
        ["Largest fractional spur (model.frac_spur_dbc)"] + [
            " / ".join(f"{cell} dBc" for cell in sorted(set(per_corner(context, "model", "frac_spur_dbc"))))]
        + [paired_spur],
        ["Mean of the dithered steps less FREQ, 65536 cycles"] + [
            " / ".join(sorted(set(per_corner(context, "model", "noise_dithered_mean_error"))))]
        + [dither_row(dither, "Mean of the dithered steps less FREQ, 65536 cycles", header, "Paired")],
    ])
    lines += [
        "",
        "The independent dither trades the spur for a random walk of the output's time error, "
        f"{rise:.0f} dB more phase noise at 1 MHz. A tile that needs a bounded phase error sets dither_paired "
        "and keeps "
        "the spur.",
        "",
    ]
    return lines


def dither_row(rows, label, header, column):
    if label not in rows:
        raise DatasheetError(f"noise_budget.md: no row {label!r} in the dither results")
    if column not in header:
        raise DatasheetError(f"noise_budget.md: no column {column!r} in the dither results")
    return rows[label][header.index(column) - 1]


def crossings_section(context):
    path = context["documents"] / "crossings.rst"
    header, rows = crossing_rows(path)
    cases = header[1:]
    pfd_header, pfd = crossing_bench(path, "pfd")
    for name in ("static_offset_ps", "static_offset_real_ps"):
        if name not in pfd:
            raise DatasheetError(f"{path.name}: no {name} in the pfd table")
    lines = [
        "## Crossings",
        "",
        "The corners pair slow transistors with heat and the low supply, and fast ones with cold and the high "
        "supply. Each block's shortest bench also ran once, outside CI, at the crossings that the "
        "specification's ranges allow. Their rows, as the Crossings document gives them (section Rows, where "
        "[s] marks a corner value of an earlier sign-off run), are:",
        "",
    ]
    lines += table(["Row"] + cases, [[row[0]] + row[1:] for row in rows])
    pfd_cases = pfd_header[1:]
    lines += [
        "",
        "The PFD bench is not part of the sign-off run. Its static phase offset at the crossings, with "
        "equal input edges and with the real ones (REF through 200 ohm against FB from the divider), "
        "schematic, from the same document (section Figures by bench, pfd):",
        "",
    ]
    lines += table(["Figure"] + pfd_cases, [
        ["Static offset, equal edges"] + [f"{cell} ps" for cell in pfd["static_offset_ps"]],
        ["Static offset, real edges"] + [f"{cell} ps" for cell in pfd["static_offset_real_ps"]],
    ])
    lines += ["", "The runs, their commits and commands are in that document's section Runs.", ""]
    return lines


def wire_section(context):
    path = context["documents"] / "wire_loads.rst"
    commit, header, rows = wire_rows(path)
    wanted = ["Row", "Corner", "Limit", "0.15 fF", "0.30 fF", "Margin moved", "Source"]
    if any(name not in header for name in wanted):
        raise DatasheetError(f"{path.name}: the Rows table has no {', '.join(set(wanted) - set(header))}")
    column = {name: header.index(name) for name in wanted}
    body = []
    for row in rows:
        corner = row[column["Corner"]]
        at_double = row[column["0.30 fF"]]
        if at_double.startswith("not run"):
            continue
        body.append([row[column["Row"]], corner, row[column["Limit"]], row[column["0.15 fF"]], at_double,
                     row[column["Margin moved"]], row[column["Source"]]])
    lines = [
        "## Doubled wire loads",
        "",
        f"Every bench with a wire load ran again with 0.30 fF on every local net, at commit {commit}. Blocks "
        "changed since then are not in these figures, and the open items say which. The rows below are from "
        "the Doubled wire "
        "loads document (section Rows), whose 0.15 fF column is an earlier sign-off run. A negative margin "
        "moved is margin lost. The logic's rows carry no wire load and are left out. The band plan with the "
        "ring slowed to 0.8 of its schematic speed is in the section Band plan at 0.8 of schematic speed "
        "of the same document, and each block's wire share in its section Wire shares.",
        "",
    ]
    lines += table(wanted, body)
    lines.append("")
    return lines


def notes_section(context):
    run, names = context["run"], context["corner_names"]
    gains = [run.value("ring", corner, "kvco_ghz_per_v") for corner in names]
    drifts = [run.value("ring", corner, "drift_pct") for corner in names]
    filter_cells = ", ".join(
        f"{run.text('model', corner, 'filter_r_ohm')} ohm, {run.text('model', corner, 'filter_c1_pf')} pF and "
        f"{run.text('model', corner, 'filter_c2_pf')} pF at {corner}" for corner in names)
    total_capacitance = round(run.value("model", names[0], "filter_c1_pf") + run.value("model", names[0],
                                                                                        "filter_c2_pf"), 1)
    fixed = []
    for corner in names:
        header = run.log("regulator", corner).lines[0] if run.log("regulator", corner).lines else ""
        match = re.search(r"Kvco ([\d.]+) GHz/V", header)
        if not match:
            raise DatasheetError(f"spec/regulator/{corner}/command.log: no Kvco in its first line")
        fixed.append(f"{match.group(1)} GHz/V at {corner} (the ring bench measures "
                     f"{run.text('ring', corner, 'kvco_ghz_per_v')})")
    crossing_header, ring = crossing_bench(context["documents"] / "crossings.rst", "ring")
    if "kvco_ghz_per_v" not in ring or "drift_pct" not in ring:
        raise DatasheetError("crossings.rst: no kvco_ghz_per_v or drift_pct in the ring table")
    crossing_gains = [float(value) for value in ring["kvco_ghz_per_v"]]
    hot_gains = [gain for case, gain in zip(crossing_header[1:], crossing_gains) if case.startswith("fast-hot")]
    if not hot_gains:
        raise DatasheetError("crossings.rst: no fast-hot case in the ring table")
    shifts = [run.value("ring", corner, "drift_pct") / 100 * run.value("ring", corner, "lock_frequency_ghz")
              / run.value("ring", corner, "kvco_ghz_per_v") * 1000 for corner in names]
    reaches = [run.value("ring", corner, "band_reach_pct") for corner in names]
    dropped = [corner for corner in names if run.value("model", corner, "temperature_ramp_locked") != 1]
    held = ("the model holds lock through a ramp from -20 C to 110 C at every corner" if not dropped else
            f"the model loses lock in a ramp from -20 C to 110 C at {' and '.join(dropped)}")
    crossing_drifts = [float(value) for value in ring["drift_pct"]]
    lines = [
        "## Design notes",
        "",
        "These depart from the plan, with the figures that show the cost.",
        "",
        f"- Ring gain. The plan assumed {PLAN_KVCO_GHZ_PER_V:g} GHz/V. The regulated ring runs on VREG near "
        f"threshold, and its gain in the band in use is {span(gains, '.1f')} GHz/V at the "
        f"corners ({span(crossing_gains, '.1f')} GHz/V at the crossings), schematic, "
        f"ring bench. The filter is recomputed for it, which gives {filter_cells} (model), so the filter "
        f"holds {total_capacitance:g} pF at {names[0]}. The same gain makes the regulator's noise count "
        f"about {gains[0] / PLAN_KVCO_GHZ_PER_V:.0f} times more than planned, and the regulator therefore has a "
        "noise target of its own.",
        f"- Temperature drift. At fixed VCTRL the ring moves {span(drifts, '+.1f', '%')} from "
        f"-20 C to 110 C at the corners ({span(crossing_drifts, '+.1f', '%')} at the crossings) against the "
        f"{PLAN_DRIFT_PCT:g}% of the plan (schematic, ring bench). At the ring's gain that is "
        f"{span(shifts, '.0f')} mV of the {1000 * (WINDOW[1] - WINDOW[0]):.0f} mV window, the "
        f"bands still reach at least {min(reaches):.1f}% from VHOLD (band_reach), and "
        + held + ".",
        "- Regulator bench gain. The regulator bench turns VREG noise into jitter with a fixed ring gain for "
        "each process: " + ", ".join(fixed) + ". At the fast-hot crossings the ring measures "
        f"{span(hot_gains, '.1f')} GHz/V, so the bench's jitter estimate there is "
        "pessimistic. The model's budget uses the gain that it fits.",
        "",
    ]
    return lines


def open_items_section(context):
    lines = ["## Open items", "",
             "What is not met or not built yet stands in the project's open items (signoff/pending):", ""]
    lines += table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in context["pending"].items()])
    lines.append("")
    return lines


EXISTING_PLOTS = [
    ("lock_typical.png", "Lock transient at typical",
     "The transistor loop at typical from its phase step, with the fitted model beside it (schematic and "
     "model), drawn by `python3 benches/plot_lock.py build/signoff/gazfa/spec/loop/typical "
     "doc/plots/lock_typical.png --corner typical` from the sign-off run of commit e19d3b4."),
    ("cold_start_typical.png", "Cold start at typical",
     "The model's cold start at typical (model), drawn by `python3 model/plot_cold_start.py "
     "build/signoff/gazfa/spec/model/typical/disturbances doc/plots/cold_start_typical.png` from the sign-off "
     "run of commit e19d3b4."),
    ("phase_noise_typical.png", "Phase noise by source at typical",
     "The noise budget at typical (estimate, schematic blocks shaped by the linear loop), from the hand run "
     "`python3 tools/hand_run.py typical build/noise/budget_typical -- python3 model/noise.py` of the noise "
     "budget document (section Results), drawn by `python3 model/plot_noise.py "
     "build/noise/budget_typical/budget/noise_book.npz doc/plots/phase_noise_typical.png --corner typical`."),
    ("logic_layout.png", "Routed logic",
     "M2 to M7 and the cell boundaries of the logic's final GDS (routed layout), drawn by `make -C flow image` "
     "(benches/layout_image.py) from the flow bench's run at commit c817f67 in doc/flow.md."),
]


def plots_section(context):
    changes = []
    for corner in context["corner_names"]:
        vctrl, curves = band_table(context["run"].log("ring", corner))
        for row in curves.values():
            slopes = [(high - low) / (right - left) for low, high, left, right in zip(row, row[1:], vctrl, vctrl[1:])]
            changes.append(100 * (max(slopes) - min(slopes)) / (sum(slopes) / len(slopes)))
    points, change = len(vctrl), max(changes)
    lines = ["## Plots", "",
             f"![Tuning curves of every band at {', '.join(context['corner_names'])}](plots/tuning_curves.png)", "",
             f"Tuning curves of the 16 bands over the control window at {', '.join(context['corner_names'])} "
             f"(schematic, ring bench). The points are the bench's own, {points} a band, and the lines join them "
             f"monotonically. The slope of a band changes by at most {change:.0f}% across the window, so the "
             f"points are enough for a curve. Drawn by `python3 tools/plot_tuning.py {context['run_shown']} "
             f"doc/plots/tuning_curves.png --commit {context['commit']}` from the sign-off run of commit "
             f"{context['commit']}.", ""]
    for name, title, caption in EXISTING_PLOTS:
        lines += [f"![{title}](plots/{name})", "", caption, ""]
    return lines


def runs_section(context):
    run, names = context["run"], context["corner_names"]
    benches = sorted({path.parent.parent.name for path in (run.folder / "spec").glob("*/*/command.log")})
    rows = []
    for bench in benches:
        corners = [corner for corner in names if run.has_log(bench, corner)]
        rows.append([f"`{bench}`", ", ".join(corners), f"spec/{bench}/CORNER/command.log"])
    lines = ["## Runs", "",
             f"The sign-off run of commit {context['commit']} (`{context['command']}`, SIGNOFF "
             f"{run.report['verdict']}) ran these benches:", ""]
    lines += table(["Bench", "Corners", "Figures"], rows)
    lines += ["", "Runs outside the sign-off are named where they are used: the crossings and the doubled "
              "wire loads by their documents, and the paired dither and the phase noise plot by the noise "
              "budget document.", ""]
    return lines


def write(context):
    lines = [f"<!-- Generated by tools/datasheet.py from a sign-off run folder: {context['invocation']}. "
             "Edit the generator, not this file. -->", ""]
    for section in (introduction, corners_section, interface_section, operation_section, rows_section,
                    block_section, supply_section, spacing_section, noise_section, crossings_section, wire_section,
                    notes_section, open_items_section, plots_section, runs_section):
        lines += section(context)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def build(folder, commit, command, configuration=None, pending=None, documents=None, readme=None):
    """The datasheet's text, and README's with its results written anew when readme is given."""
    corners, rows = read_configuration(configuration or ROOT / "signoff" / "gazfa.toml")
    names = [corner["name"] for corner in corners]
    run = Run(folder, names)
    context = {
        "run": run, "rows": rows, "corners": corners, "corner_names": names, "commit": commit,
        "command": command, "pending": read_pending(pending or ROOT / "signoff" / "pending"),
        "documents": Path(documents or ROOT / "doc"),
        "run_shown": shown_path(folder),
    }
    context["invocation"] = (f"python3 tools/datasheet.py {context['run_shown']} --commit {commit} "
                             f"--command '{command}'")
    if readme is None:
        return write(context)
    return write(context), with_results(readme, context)


def shown_path(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return "RUN"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off run folder.")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/gazfa")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--command", required=True, help="command that made the run, such as 'bash .ci/run'")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--readme", default=str(README), help="README whose results block is written from the same run")
    args = parser.parse_args(argv)
    try:
        text, readme = build(args.run, args.commit, args.command, readme=Path(args.readme).read_text())
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    Path(args.readme).write_text(readme)
    print(f"wrote {args.output} and the results of {args.readme}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
