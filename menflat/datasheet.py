"""menflat datasheet"""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

REFERENCES_MHZ = (155.52, 156.25)
DIVIDE_RATIO = 32
FABRIC_DIVIDER = 4
FABRIC_LOAD_FF = 200

PORTS = {
    "vdd": ("supply", "", "1.2 V ±5%"),
    "vss": ("supply", "", "ground"),
    "ref": ("input", "1.2 V", "reference clock, 155.52 or 156.25 MHz"),
    "en_bias": ("input", "1.2 V", "starts the bias cell"),
    "en_ldo": ("input", "1.2 V", "starts both regulators"),
    "en_cp": ("input", "1.2 V", "pump enable; low opens both pump switches"),
    "clamp": ("input", "1.2 V", "ties tune to vclamp (0.6 V) during the band search"),
    "band3": ("input", "1.2 V", "band code, most significant bit"),
    "band2": ("input", "1.2 V", "band code"),
    "band1": ("input", "1.2 V", "band code"),
    "band0": ("input", "1.2 V", "band code, least significant bit; a set bit adds capacitance, so frequency falls as the code rises"),
    "trim1": ("input", "1.2 V", "pump current code, most significant bit"),
    "trim0": ("input", "1.2 V", "pump current code; codes 0 to 3 aim at 336, 400, 476 and 566 µA (pump note: "
                                "332.6 to 565.9 µA at typical)"),
    "hold": ("input", "1.2 V", "holds tspc2 to tspc4 in the state just after a rising fb edge"),
    "clk_fab": ("output", "1.2 V", "fabric clock, the oscillator divided by 4, into 200 fF"),
    "fb": ("output", "vclk", "feedback, the oscillator divided by 32"),
    "tap": ("output", "vclk", "the oscillator divided by 16, counted on both edges by the band search"),
    "wide": ("output", "1.2 V", "an up or dn pulse wider than about 0.5 ns"),
    "ref2": ("output", "1.2 V", "the reference divided by 2, the logic clock"),
    "fb2": ("output", "vclk", "fb divided by 2 on its falling edge, the loss detector's clock"),
}

CELLS = {
    "bias": "bandgap on pnpMPA, the bias currents and the 0.6 V references vref and vclamp",
    "ldo": "PMOS-pass regulator from 1.2 to 1.0 V (vreg for the oscillator and CML divider, vclk for the CMOS dividers)",
    "coil": "1.0 nH differential coil, a pi model outside every drawn cell",
    "vco": "NMOS cross-coupled pair with its tail source",
    "bank": "Kvco-flattened switched bank, drawn in Magic and simulated as extracted",
    "wells": "the bank varactors' n-well junctions on the tank, the kit's well diode at their drawn size",
    "cmldiv": "CML divide-by-2",
    "fabbuf": "CML-to-CMOS converter",
    "tspc": "TSPC divide-by-2 with reset",
    "fabdrv": "fabric driver, its output stage on 1.2 V",
    "pfd": "tristate phase-frequency detector with the wide-pulse flag",
    "cp": "replica-biased current-steering pump with a two-bit trim",
    "lpf": "second-order passive filter in rppd and cap_cmim, returned to vreg",
}

# Datasheet name and meaning of each register field, keyed by the RTL signal
FIELDS = {
    "enable": ("enable", "starts the sequence; clearing it stops the IP"),
    "override_enable": ("band_override_en", "skips the band search and uses band_override"),
    "override_band": ("band_override", "band code forced while band_override_en is set"),
    "trim_override": ("icp_trim", "pump current code used while trim_override_en is set (aims of 336, 400, 476 and 566 µA)"),
    "trim_override_enable": ("trim_override_en", "drives the pump at icp_trim; otherwise the pump runs at code 1"),
    "lock_flag": ("lock", "the loop is locked"),
    "loss_synced": ("lor", "the reference is lost"),
    "cal_done": ("cal_done", "the band search has finished"),
    "cal_fail": ("cal_fail", "calibration failed and the loop is left open"),
    "band": ("band", "band code in use"),
}

PLOTS = {
    "tuning_typical.png": "Frequency against tune for every band code at typical, extracted bank with the loop filter and the well junctions on the tank, from `make bench CORNER=typical` at commit 758f097 in `build/run/tuning-typical`.",
    "lock_transient.png": "Tune and phase error of the 156.25 MHz settling run at typical, schematic with the behavioural oscillator and dividers, extracted bank, from `make plots` at commit ebba5fa in `build/run/loop-typical` (loop note, section make loop).",
    "phase_noise_typical.png": "Phase noise by source at the fabric clock at typical, an estimate from sensitivities and device noise (.noise runs, the oscillator's impulse sensitivity and its df/dI through the linear loop), extracted bank, from `make budget CORNER=typical` at commit 758f097, with changes to documents alone uncommitted, in `build/run/budget-typical` (budget note, section Results).",
    "bank_layout.png": "The drawn bank, from the GDS of `make layout` by `make layout-plot`.",
}

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREA_MODELS = {"cap_cmim": ("w", "l"), "rppd": ("w", "l"), "rsil": ("w", "l"), "rhigh": ("w", "l")}
SILENT_MODELS = ("cparasitic",)
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DatasheetError(Exception):
    pass


def need(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} is missing: {path}")
    return path


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise DatasheetError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# Configuration and limits

def load_config(root, path, top=True):
    """A sign-off configuration with its included files merged in."""
    path = need(root / path, "configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {key: value for key, value in config.items() if key != "include"}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(root, include, False)
        for key, value in part.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            elif key in merged and merged[key] != value:
                raise DatasheetError(f"{include} sets {key} again")
            else:
                merged[key] = value
    if top:
        merged.setdefault("name", path.stem)
    return merged


def limit_text(row):
    parts = [f"at {word} {row[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(parts) or "no limit"


def margin(row, value):
    """Distance inside the row's limits; negative outside."""
    margins = [value - row["min"]] if "min" in row else []
    margins += [row["max"] - value] if "max" in row else []
    return min(margins, default=0.0)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def load_pending(path):
    pending = {}
    for number, line in enumerate(need(path, "pending list").read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason: {line!r}")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, key):
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return ""


# Run files

def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table line: {line!r}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """The signoff table, by row text: limit, worst, unit, where and status."""
    lines = need(path, "run table").read_text().splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{path}: the header is not signoff's table header")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected 8: {line!r}")
        text, limit, worst_text, unit, where, least, greatest, status = cells
        match = STATUS.fullmatch(status)
        if not match:
            raise DatasheetError(f"{path}:{number}: unknown status {status!r}")
        measured = match.group(1) != "not measured"
        try:
            numbers = [float(item) for item in (worst_text, least, greatest)] if measured else []
        except ValueError:
            raise DatasheetError(f"{path}:{number}: a figure does not parse: {line!r}") from None
        if measured != bool(where) or (not measured and (worst_text or least or greatest)):
            raise DatasheetError(f"{path}:{number}: figures do not agree with the status {status!r}")
        if text in table:
            raise DatasheetError(f"{path}:{number}: row {text!r} appears twice")
        table[text] = {"limit": limit, "worst": numbers[0] if numbers else None, "unit": unit, "where": where,
                       "status": match.group(1), "stretch": bool(match.group(3))}
    return table


def read_values(path, corners):
    """Every judged value, as (row, where, value, netlist)."""
    path = need(path, "run values")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    values = []
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != 5:
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields, expected 5")
        name, where, value, _, netlist = cells
        corner = where.split(" sample ")[0]
        if corner not in corners or not re.fullmatch(r"\S+( sample \d+)?", where):
            raise DatasheetError(f"{path}:{number}: {where!r} is no corner of the limits")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} does not parse") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value {value!r} is not finite")
        values.append((name, where, number_value, netlist))
    return values


def read_report(path):
    path = need(path, "run report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path}: no verdict or checks")
    return report


def report_item(report, check, name):
    for item in report["checks"].get(check, {}).get("items", []):
        if item.get("name") == name:
            return item
    return None


def run_note(folder, quantity):
    """The run that printed a figure, as the bench names it above the figure."""
    log = folder / "command.log"
    if not log.is_file():
        return ""
    lines = log.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        if line.startswith(f"{quantity} = "):
            for above in reversed(lines[:index]):
                match = re.match(r"([a-z][\w' ]*?runs?)\b[^(]*\(([^()]*), wall time ([\d.]+) min\)", above)
                if match:
                    return f"{match.group(1)}: {match.group(2)}, {match.group(3)} min"
            return ""
    return ""


def logic_core_area(folder, report):
    """The goal flow.core_area_um2 from the report or the flow bench's own log, or None."""
    if isinstance(report.get("figures", {}).get("flow.core_area_um2"), (int, float)):
        return report["figures"]["flow.core_area_um2"]
    log = folder / "spec" / "flow" / "typical" / "command.log"
    if log.is_file():
        found = re.findall(r"(?m)^core_area_um2 = (\S+)$", log.read_text(errors="replace"))
        if found:
            try:
                return float(found[-1])
            except ValueError:
                raise DatasheetError(f"{log}: core_area_um2 {found[-1]!r} does not parse") from None
    return None


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


BENCH_TIME = re.compile(r"^bench_(wall|cpu)_minutes = (\S+)$", re.M)


def bench_times(log):
    """Wall and CPU minutes that a bench printed on exit; a log without both, or with a garbled one, fails."""
    found = dict(BENCH_TIME.findall(Path(log).read_text()))
    if set(found) != {"wall", "cpu"}:
        raise DatasheetError(f"{log}: no bench_wall_minutes and bench_cpu_minutes lines")
    try:
        values = {name: float(value) for name, value in found.items()}
    except ValueError:
        raise DatasheetError(f"{log}: a bench time does not parse") from None
    if any(not math.isfinite(value) or value < 0 for value in values.values()):
        raise DatasheetError(f"{log}: a bench time is not a time")
    return values["wall"], values["cpu"]


def run_folders(spec_folder):
    """Bench, corner, sample count, start, end and folder of each bench run."""
    groups = {}
    for folder in sorted(path for path in spec_folder.glob("*/*") if path.is_dir()):
        log, command = folder / "command.log", folder / "command.log.cmd"
        if not log.is_file():
            continue
        bench, corner = folder.parent.name, folder.name.split("_sample_")[0]
        start = (command if command.is_file() else log).stat().st_mtime
        group = groups.setdefault((bench, corner), {"count": 0, "start": start, "end": 0.0, "folder": folder,
                                                    "wall": 0.0, "cpu": 0.0})
        wall, cpu = bench_times(log)
        group["wall"] = max(group["wall"], wall)
        group["cpu"] += cpu
        group["count"] += 1
        group["start"] = min(group["start"], start)
        group["end"] = max(group["end"], log.stat().st_mtime)
        if "_sample_" in folder.name:
            group["folder"] = folder.parent / f"{corner}_sample_N"
    return groups


# Netlists and RTL

def subckt_ports(path, name):
    text = need(path, "netlist").read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\b([^\n]*)$", joined)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {name}")
    body = joined[match.end():]
    end = re.search(r"(?im)^\.ends\b", body)
    if not end:
        raise DatasheetError(f"{path}: .subckt {name} has no .ends")
    return match.group(1).split(), body[:end.start()]


def instances(body):
    """(instance, cell) of each X line in a subcircuit body."""
    found = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nodes[-1]))
    return found


def device_area_um2(path, cell):
    """Gate, capacitor, resistor and emitter area of one leaf cell."""
    _, body = subckt_ports(path, cell)
    total = 0.0
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        params = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
        count = spice_number(params.get("m", "1"))
        if model in MOS_MODELS:
            total += spice_number(params["w"]) * spice_number(params["l"]) * count
        elif model in AREA_MODELS:
            width, length = AREA_MODELS[model]
            total += spice_number(params[width]) * spice_number(params[length]) * count
        elif model.startswith("pnp") or model.startswith("npn"):
            total += spice_number(params.get("a", "0")) * count
        elif model not in SILENT_MODELS:
            raise DatasheetError(f"{path}: {words[0]} is a {model}, whose area the estimate does not know")
    return total * 1e12


def rtl_widths(text):
    widths = {}
    for line in text.splitlines():
        match = re.match(r"\s*(?:input|output|inout)?\s*logic\s*(?:\[(\d+):(\d+)\])?\s*([A-Za-z_][\w\s,]*?)\s*[;,]?\s*$", line)
        if match:
            width = abs(int(match.group(1)) - int(match.group(2))) + 1 if match.group(1) else 1
            for name in match.group(3).split(","):
                widths[name.strip()] = width
    return widths


def rtl_number(text):
    match = re.fullmatch(r"(?:(\d+)'([bdh]))?([0-9a-fA-F_]+)", text.strip())
    if not match:
        raise DatasheetError(f"RTL constant {text!r} does not parse")
    base = {"b": 2, "d": 10, "h": 16, None: 10}[match.group(2)]
    return int(match.group(3).replace("_", ""), base), int(match.group(1)) if match.group(1) else None


def rtl_registers(path):
    """Address and fields (name, msb, lsb) of each register in the read port."""
    text = need(path, "register RTL").read_text()
    addresses = {}
    for match in re.finditer(r"localparam\s+logic\s*\[[^\]]*\]\s*([^;]*);", text):
        for item in match.group(1).split(","):
            name, _, value = item.partition("=")
            addresses[name.strip()] = rtl_number(value)[0]
    widths = rtl_widths(text)
    registers = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*:\s*register_read_data\s*<=\s*\{([^}]*)\}\s*;", text):
        name, parts = match.group(1), [part.strip() for part in match.group(2).split(",")]
        if name not in addresses:
            raise DatasheetError(f"{path}: register {name} has no address")
        position, fields = 0, []
        for part in reversed(parts):
            if re.fullmatch(r"\d+'[bdh][0-9a-fA-F_]+", part):
                position += rtl_number(part)[1]
                continue
            if part not in widths:
                raise DatasheetError(f"{path}: register field {part} has no declaration")
            fields.append((part, position + widths[part] - 1, position))
            position += widths[part]
        if position != widths.get("register_read_data"):
            raise DatasheetError(f"{path}: register {name} has {position} bits, not the read port's width")
        registers[name.lower()] = {"address": addresses[name], "fields": fields}
    if not registers:
        raise DatasheetError(f"{path}: no register read port found")
    return registers


def bits(msb, lsb):
    return f"[{msb}]" if msb == lsb else f"[{msb}:{lsb}]"


def note_rows(path, heading, columns, is_header):
    """The body rows of the table under a heading of the logic note, each as its line and cells."""
    text = need(path, "logic note").read_text()
    section = re.search(rf"(?ms)^## {heading}\n(.*?)(?=^## |\Z)", text)
    if not section:
        raise DatasheetError(f"{path}: no section {heading}")
    rows = []
    for line in section.group(1).splitlines():
        if not line.startswith("|") or line.startswith("|---") or is_header(line):
            continue
        cells = split_cells(line)
        if len(cells) != columns:
            raise DatasheetError(f"{path}: {heading.lower()} line does not parse: {line!r}")
        rows.append((line, cells))
    return rows


def note_registers(path):
    """Register, bit fields and reset value from the register table of the logic note."""
    registers = {}
    for line, cells in note_rows(path, "Registers", 5, lambda line: "Address" in line):
        name = cells[1].strip("`")
        fields = {(int(msb), int(lsb or msb)): field for msb, lsb, field in re.findall(r"\[(\d+)(?::(\d+))?\]\s*(\w+)", cells[2])}
        if not fields:
            raise DatasheetError(f"{path}: register {name} lists no bit fields")
        registers[name] = {"reset": cells[3], "fields": fields, "meaning": cells[4]}
    return registers


def rtl_ports(path, module):
    """Name and direction of each port of a module."""
    text = need(path, "RTL").read_text()
    header = re.search(rf"module\s+{re.escape(module)}\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError(f"{path}: no module {module}")
    ports = {}
    for line in header.group(1).splitlines():
        match = re.match(r"\s*(input|output|inout)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)\s*,?\s*$", line)
        if match:
            ports[match.group(2)] = match.group(1)
        elif line.strip() and not line.strip().startswith("//"):
            raise DatasheetError(f"{path}: port line does not parse: {line.strip()!r}")
    return ports


def note_pins(path):
    """Direction, domain and function of each logic pin from the pin table of the logic note."""
    pins = {}
    for line, cells in note_rows(path, "Pins", 4, lambda line: line.startswith("| Pin ")):
        names = re.findall(r"`(\w+)(?:\[[^\]]*\])?`", cells[0])
        if not names:
            raise DatasheetError(f"{path}: pin line names no pin: {line!r}")
        for name in names:
            pins[name] = (cells[0], cells[1], cells[2], cells[3])
    return pins


def both_ways(found, described, what, where):
    missing = [name for name in found if name not in described]
    extra = [name for name in described if name not in found]
    if missing:
        raise DatasheetError(f"{where} has {what} that the datasheet does not describe: {', '.join(missing)}")
    if extra:
        raise DatasheetError(f"the datasheet describes {what} that {where} does not have: {', '.join(extra)}")


# Sections

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return lines


def signed(value):
    return f"{value:g}".replace("-", "\u2212")


def figure_text(value):
    return f"{value:.4g}"


def about_tag(about):
    match = re.search(r"\(([^()]*)\)\s*$", about)
    return match.group(1).split(";")[0].strip() if match else ""


def bench_sources(config, rows, netlist_folder):
    """What each bench simulates: the tool, or transistors with the cells that ran extracted."""
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    tags = {}
    for row in rows:
        tag = about_tag(row.get("about", ""))
        if tag:
            tags.setdefault(row["figure"].split(".")[0], []).append(tag)
    sources = {}
    for name, bench in benches.items():
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if not cells:
            tools = set(tags.get(name, []))
            if len(tools) != 1:
                raise DatasheetError(f"bench {name} simulates no cell, and its rows do not name one tool")
            sources[name] = {"tool": tools.pop()}
            continue
        extracted = []
        for cell in cells:
            if (netlist_folder / f"{cell}.spice").is_file():
                extracted.append(cell)
            elif not (netlist_folder / f"{cell}.schematic.spice").is_file():
                raise DatasheetError(f"the run has no netlist of {cell} in {netlist_folder}")
        sources[name] = {"tool": "transistors", "extracted": extracted, "cells": cells}
    return sources


def source_text(row, sources):
    bench = row["figure"].split(".")[0]
    if bench not in sources:
        return f"bench {bench} not built"
    source = sources[bench]
    tag = about_tag(row.get("about", ""))
    if "cells" not in source:
        return f"{source['tool']}, bench {bench}"
    extracted = source["extracted"]
    netlists = (f"{', '.join(extracted)} extracted, the rest schematic" if extracted else "schematic")
    if len(extracted) == len(source["cells"]):
        netlists = "extracted"
    if tag == "model":
        return f"model fitted to transistor benches ({netlists}), bench {bench}"
    if tag.startswith("transistors and model"):
        return f"transistors ({netlists}) and model, bench {bench}"
    return f"transistors ({netlists}), bench {bench}"


def spec_rows(config, table_rows, values, pending, sources, spec_folder):
    corners = [corner["name"] for corner in config["corner"]]
    rows, statuses = [], []
    known = {row["name"] for row in config.get("spec", [])}
    for name, *_ in values:
        if name not in known:
            raise DatasheetError(f"the run's values name row {name}, which the limits do not have")
    for row in config.get("spec", []):
        text = row.get("about") or row["name"]
        if text not in table_rows:
            raise DatasheetError(f"the run's table has no line for row {row['name']}")
        line = table_rows.pop(text)
        own = [(where, value) for name, where, value, _ in values if name == row["name"]]
        by_corner = []
        for corner in corners:
            here = [value for where, value in own if where.split(" sample ")[0] == corner]
            by_corner.append(figure_text(worst(row, here)) if here else "")
        if line["status"] != "not measured":
            if not own:
                raise DatasheetError(f"row {row['name']} is measured in the table but has no values")
            value = worst(row, [value for _, value in own])
            if not math.isclose(value, line["worst"], rel_tol=2e-4, abs_tol=1e-9):
                raise DatasheetError(f"row {row['name']}: the table's worst {line['worst']} is not the values' {value}")
        elif own:
            raise DatasheetError(f"row {row['name']} has values but the table says not measured")
        key = f"{config['name']}:spec:{row['name']}"
        reason = pending_reason(pending, key)
        status = {"met": "met", "measured": "measured", "missed": "**missed**", "not measured": "not measured"}[line["status"]]
        if row.get("stretch"):
            status += " (stretch row, gates nothing)"
        if reason and line["status"] in ("missed", "not measured"):
            status += f": {reason}"
        source = source_text(row, sources)
        if line["where"]:
            note = run_note(spec_folder / row["figure"].split(".")[0] / line["where"].replace(" ", "_"), row["figure"].split(".")[1])
            if note:
                source += f"; at {line['where']}, {note}"
        unit = f" {row['unit']}" if row.get("unit") else ""
        rows.append([f"`{row['name']}`", text, limit_text(row) + unit, *by_corner,
                     figure_text(line["worst"]) if line["worst"] is not None else "", line["where"], source, status])
        statuses.append(line["status"])
    if table_rows:
        raise DatasheetError(f"the run's table has rows that the limits do not: {', '.join(table_rows)}")
    return rows, statuses


def run_name(arguments):
    """The run as the reader can find it again: its commit, and CI's wall time where given."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit or ""):
        raise DatasheetError(f"the run's commit {arguments.commit!r} is not a commit hash")
    text = f"commit {arguments.commit}"
    if arguments.ci_minutes is not None:
        text += f", a clean-clone `bash .ci/run` that took {arguments.ci_minutes:.0f} minutes"
    return text


def build(arguments):
    root = Path(arguments.root)
    run = Path(arguments.run)
    config = load_config(root, arguments.config)
    bank_config = load_config(root, arguments.bank_config)
    pending = load_pending(root / arguments.pending)
    plots = Path(arguments.plots)
    out = Path(arguments.out)

    # read the run files
    folder = run / config["name"]
    bank_folder = run / bank_config["name"]
    corners = {corner["name"]: corner for corner in config["corner"]}
    table_rows = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv", corners)
    report = read_report(folder / "report.json")
    bank_table = read_table(bank_folder / "spec" / "table.md")
    bank_values = read_values(bank_folder / "spec" / "values.csv", {corner["name"] for corner in bank_config["corner"]})
    bank_report = read_report(bank_folder / "report.json")
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise DatasheetError(f"the run has no netlist folder: {netlists}")
    print(f"datasheet: read {folder} ({report['verdict']}) and {bank_folder} ({bank_report['verdict']})")

    # check the plots before anything is written
    missing = [name for name in PLOTS if not (plots / name).is_file()]
    if missing:
        raise DatasheetError(f"plot missing in {plots}: {', '.join(missing)}")

    # check the top's ports and cells
    top = root / "spice" / "menflat.spice"
    ports, body = subckt_ports(top, "menflat")
    both_ways(ports, PORTS, "ports", f"the top subcircuit in {top}")
    blocks = instances(body)
    both_ways(dict.fromkeys(cell for _, cell in blocks), CELLS, "cells", f"the top subcircuit in {top}")

    # check the registers against the logic note
    rtl = rtl_registers(root / "rtl" / "menflat_logic.sv")
    noted = note_registers(root / "doc" / "notes" / "logic.md")
    both_ways(rtl, noted, "registers", "the RTL read port")
    both_ways([field for register in rtl.values() for field, _, _ in register["fields"]], FIELDS, "register fields", "the RTL read port")
    register_rows = []
    for name, register in sorted(rtl.items(), key=lambda item: item[1]["address"]):
        for field, msb, lsb in sorted(register["fields"], key=lambda item: -item[1]):
            label, meaning = FIELDS[field]
            if noted[name]["fields"].get((msb, lsb)) != label:
                raise DatasheetError(f"register {name}{bits(msb, lsb)} is {label} in the RTL and "
                                     f"{noted[name]['fields'].get((msb, lsb))} in the logic note")
            try:
                reset = int(noted[name]["reset"], 0) >> lsb & (1 << msb - lsb + 1) - 1
            except ValueError:
                raise DatasheetError(f"register {name}: reset value {noted[name]['reset']!r} does not parse") from None
            register_rows.append([register["address"], f"`{name}`", bits(msb, lsb), f"`{label}`", reset, meaning])
        if len(noted[name]["fields"]) != len(register["fields"]):
            raise DatasheetError(f"register {name} has other fields in the logic note than in the RTL")

    # check the logic pins against the RTL
    logic_ports = rtl_ports(root / "rtl" / "menflat_logic.sv", "menflat_logic")
    pins = note_pins(root / "doc" / "notes" / "logic.md")
    both_ways(logic_ports, pins, "pins", "the RTL module menflat_logic")
    pin_rows = []
    for name, direction in logic_ports.items():
        if pins[name][1] != direction:
            raise DatasheetError(f"pin {name} is an {direction} in the RTL and an {pins[name][1]} in the logic note")
        if list(pins[name]) not in pin_rows:
            pin_rows.append(list(pins[name]))
    print(f"datasheet: {len(ports)} ports, {len(logic_ports)} logic pins, {len(register_rows)} register fields")

    # gather the specification's rows
    sources = bench_sources(config, config.get("spec", []), netlists)
    rows, statuses = spec_rows(config, table_rows, values, pending, sources, folder / "spec")
    if bank_config.get("kind") != "analog":
        raise DatasheetError(f"the configuration {bank_config['name']} is of kind {bank_config.get('kind')}, not analog")

    # mark every cell extracted, because signoff simulates a configuration of kind analog from its layout
    bank_sources = {}
    for bench in bank_config.get("bench", []):
        cells = [bench["cell"]] if isinstance(bench.get("cell"), str) else bench.get("cell", [])
        bank_sources[bench["name"]] = {"tool": "transistors", "extracted": cells, "cells": cells}
    bank_rows, _ = spec_rows(bank_config, bank_table, bank_values, pending, bank_sources, bank_folder / "spec")
    print(f"datasheet: {len(rows)} rows of {config['name']}, {len(bank_rows)} of {bank_config['name']}")

    # estimate the area
    bank_area = bank_report.get("figures", {}).get("bank.area_um2")
    if not isinstance(bank_area, (int, float)):
        raise DatasheetError(f"{bank_folder / 'report.json'} has no figure bank.area_um2")
    bank_note = need(root / "doc" / "notes" / "bank.md", "bank note").read_text()
    box = re.search(r"([\d.]+) µm × ([\d.]+) µm in Magic's bounding box", bank_note)
    if not box:
        raise DatasheetError("the bank note gives no bounding box")
    core = logic_core_area(folder, report)
    netlist_folder = root / arguments.netlists
    area_rows, total = [], bank_area
    counts = {}
    for _, cell in blocks:
        counts[cell] = counts.get(cell, 0) + 1
    for cell, count in counts.items():
        if cell == "coil":
            area_rows.append([f"`{cell}`", count, "outside the IP, not included", ""])
            continue
        if cell == "wells":
            area_rows.append([f"`{cell}`", count, "inside the drawn bank, not counted again", ""])
            continue
        if cell == "bank":
            area_rows.append([f"`{cell}`", count, f"{bank_area:.0f} (drawn, {box.group(1)} × {box.group(2)} µm)", f"{bank_area * count:.0f}"])
            total += bank_area * (count - 1)
            continue
        each = device_area_um2(netlist_folder / f"{cell}.spice", cell)
        area_rows.append([f"`{cell}`", count, f"{each:.0f} (device area)", f"{each * count:.0f}"])
        total += each * count
    if isinstance(core, (int, float)):
        area_rows.append(["logic core", 1, f"{core:.0f} (OpenROAD core area)", f"{core:.0f}"])
        total += core
        core_text = f"{core:.0f} µm² (`flow.core_area_um2`, OpenROAD)"
    else:
        reason = pending_reason(pending, f"{config['name']}:goals:flow.core_area_um2")
        area_rows.append(["logic core", 1, "not measured", ""])
        core_text = "not measured" + (f" ({reason})" if reason else "")

    # assemble the document
    corner_names = list(corners)
    vdds = [corner["vdd"] for corner in corners.values()]
    temps = [corner["temp"] for corner in corners.values()]
    finished = utc((folder / "report.json").stat().st_mtime)
    bank_finished = utc((bank_folder / "report.json").stat().st_mtime)
    unmet = [row[0] for row, status in zip(rows, statuses) if status in ("missed", "not measured")]
    lines = [
        f"# {config['name']} datasheet",
        "",
        f"This datasheet is generated by `python3 -m menflat.datasheet` (`make datasheet`) from the sign-off run of "
        f"{run_name(arguments)}: `{config['name']}/spec/table.md`, `{config['name']}/spec/values.csv` and `{config['name']}/report.json` "
        f"(finished {finished}, verdict SIGNOFF {report['verdict']}), and the same files of `{bank_config['name']}/` "
        f"(finished {bank_finished}, verdict SIGNOFF {bank_report['verdict']}). Edit the script or rerun the sign-off, not this file.",
        "",
        "## Description",
        "",
        f"menflat is a 5.0 GHz integer-N charge-pump PLL with its own oscillator regulators, built as clock IP for the "
        f"fabric of a network-switch chip on IHP SG13G2. It multiplies a {REFERENCES_MHZ[0]} or {REFERENCES_MHZ[1]} MHz "
        f"reference by {DIVIDE_RATIO} and gives the fabric the oscillator divided by {FABRIC_DIVIDER} as a CMOS clock into "
        f"{FABRIC_LOAD_FF} fF. A SystemVerilog sequencer starts the regulators, finds the band by counting, closes the loop "
        "and flags lock, and a loss-of-reference detector holds the band and opens the pump through reference outages, so the "
        "IP locks from cold and relocks after a loss within microseconds.",
        "",
        "The LC oscillator tunes through a Kvco-flattened switched bank. Each of its four binary-weighted bits adds a "
        "cap_cmim unit together with a tuned MOS varactor unit, sized so that the tank's dC/dV grows with its capacitance. "
        "Low bands tune more varactor units and high bands fewer, so Kvco, and with it the loop bandwidth, stays nearly "
        "constant across the 16 bands, where a plain parallel bank would let Kvco grow with the cube of frequency. Varactor "
        "units that are off are parked on vreg.",
        "",
        "## Blocks",
        "",
        "The analog top `menflat` in `spice/menflat.spice` contains these cells. The logic `menflat_logic` in `rtl/` drives "
        "the top's inputs from `en_bias` to `hold` and reads `fb`, `tap`, `wide`, `ref2` and `fb2`.",
        "",
        *table(["Cell", "Instances", "Function"],
               [[f"`{cell}`", ", ".join(instance for instance, other in blocks if other == cell), CELLS[cell]] for cell in counts]),
        "",
        "## Ports",
        "",
        *table(["Port", "Direction", "Domain", "Description"], [[f"`{port}`", *PORTS[port]] for port in ports]),
        "",
        "## Logic pins",
        "",
        "These are the pins of `menflat_logic`, the sequencer, band search, lock and loss detectors and register block.",
        "",
        *table(["Pin", "Direction", "Domain", "Function"], pin_rows),
        "",
        "## Registers",
        "",
        "The registers sit on a synchronous write and read port of `menflat_logic`, clocked by `ref2`. The status pins "
        "`lock`, `lor` and `cal_fail` of the logic stay valid while the logic clock is stopped.",
        "",
        *table(["Address", "Register", "Bits", "Field", "Reset", "Meaning"], register_rows),
        "",
        "## Operation",
        "",
        "After reset you write `enable` in `ctrl`. The logic raises `en_bias` and `en_ldo` and holds tune at 0.6 V "
        "through `clamp` with the pump off, and `clamp` also shorts the oscillator's tail filter so that the tail settles. "
        "After 128 logic cycles it searches the band from the most significant bit, "
        "counting both edges of `tap` over 128 reference cycles a step, counts the final code once more, releases the "
        "clamp and closes the loop through the divider release. `lock` is asserted after 128 reference cycles with no "
        "wide pulse and equal reference and feedback counts, and it drops at the first wide pulse.",
        "",
        "When the reference stops, the loss detector opens the pump and raises `hold` 1.5 to 2 reference periods after "
        "the missing edge, and `lor` is asserted. The band and trim codes are held. The first returning reference edge "
        "releases the dividers and the second enables the pump, so the loop relocks without a new search.",
        "",
        "To skip the search, you write `band_override` together with `band_override_en` before `enable`. The pump runs "
        "at trim code 1 unless you write `icp_trim` together with `trim_override_en`. A code change in lock disturbs the "
        "loop, so you should write it before `enable`. `cal_fail` is asserted and the loop stays open when the final "
        "count puts the target outside the bank (a count of 506 or less on code 0, or 518 or more on code 15), or when "
        "lock has not come 512 reference cycles after the second search.",
        "",
        "## Operating conditions",
        "",
        *table(["Condition", "Value"], [
            ["Supply", f"{min(vdds):g} to {max(vdds):g} V"],
            ["Temperature", f"{signed(min(temps))} to {signed(max(temps))} °C"],
            ["Reference", f"{REFERENCES_MHZ[0]} or {REFERENCES_MHZ[1]} MHz"],
            ["Divide ratio", f"{DIVIDE_RATIO}"],
            ["Oscillator in lock", " or ".join(f"{reference * DIVIDE_RATIO / 1000:.3f} GHz" for reference in REFERENCES_MHZ)],
            ["Fabric clock", " or ".join(f"{reference * DIVIDE_RATIO / FABRIC_DIVIDER / 1000:.3f} GHz" for reference in REFERENCES_MHZ)
             + f" into {FABRIC_LOAD_FF} fF"],
        ]),
        "",
        "Sign-off ran every row at these corners, unless the row names fewer.",
        "",
        *table(["Corner", "Process", "Supply (V)", "Temperature (°C)", "Resistors", "Capacitors", "HBT", "Parameters"],
               [[corner["name"], corner["process"], f"{corner['vdd']:g}", signed(corner["temp"]), corner.get("res", ""),
                 corner.get("cap", ""), corner.get("hbt", ""),
                 ", ".join(f"{key} = {value}" for key, value in corner.get("params", {}).items())] for corner in corners.values()]),
        "",
        "## Performance",
        "",
        "Each row is the specification's, with its limit and the worst figure of the run over the corners shown. The "
        "source says what was simulated: transistors on the kit's models, with each cell as its schematic or as its "
        "extracted layout, the real-number model fitted to transistor block benches at the corner, Icarus for the logic, "
        "or OpenROAD for the flow. A row that is not measured or missed carries the reason from the project's pending list.",
        "",
        *table(["Row", "Parameter", "Limit", *[name.capitalize() for name in corner_names], "Worst", "At", "Source", "Status"], rows),
        "",
    ]
    if unmet:
        lines += [f"Rows open in this run: {', '.join(unmet)}.", ""]
    drc, lvs = (report_item(bank_report, check, "bank") for check in ("drc", "lvs"))
    if drc is None or lvs is None:
        raise DatasheetError(f"{bank_folder / 'report.json'} has no drc or lvs item for the bank")
    lines += [
        "## Drawn bank",
        "",
        f"The bank is checked alone by the configuration `{bank_config['name']}` (kind {bank_config.get('kind', '')}) on its "
        "extracted layout.",
        "",
        *table(["Check", "Result", "Status"], [
            ["DRC", drc.get("text", ""), drc.get("status", "")],
            ["LVS", lvs.get("text", ""), lvs.get("status", "")],
        ]),
        "",
        *table(["Row", "Parameter", "Limit", *[corner["name"].capitalize() for corner in bank_config["corner"]], "Worst", "At", "Source", "Status"], bank_rows),
        "",
        "## Area",
        "",
        f"The drawn bank is {box.group(1)} × {box.group(2)} µm, {bank_area:.0f} µm² (`bank.area_um2` of the bank run). "
        f"The logic core is {core_text}.",
        "",
        "The whole-IP figure below is an estimate. Only the bank is drawn, so every other cell is counted at the sum of "
        "its devices' areas in its schematic netlist (MOS gate area W × L, capacitor and resistor W × L, emitter area), "
        "repeated for each instance in the top. The regulators' output capacitors, 0.40 mm² of MOS gate each, are most "
        "of it. Wiring, spacing, guard rings and pads are not included, so a drawn IP will be larger, and the coil is an "
        "outside block.",
        "",
        *table(["Block", "Instances", "Each (µm²)", "Total (µm²)"], area_rows),
        "",
        f"Estimated whole IP without the coil: {total / 1e6:.2f} mm²"
        + ("" if isinstance(core, (int, float)) else ", the logic core not included") + ".",
        "",
        "## Plots",
        "",
    ]
    for name, caption in PLOTS.items():
        link = os.path.relpath(plots / name, out.parent if str(out.parent) else ".")
        lines += [f"![{name}]({link})", "", caption, ""]
    lines += [
        "## Runs",
        "",
        f"Every figure above comes from the run folders below, under `build/signoff/{config['name']}/spec` and "
        f"`build/signoff/{bank_config['name']}/spec`. Each bench printed its own wall time and the CPU time of its "
        f"simulators (ngspice, Icarus, OpenROAD); benches ran side by side, so the wall times overlap. Where a bench ran "
        f"several mismatch samples, the wall time is the longest sample's and the CPU time their sum.",
        "",
    ]
    run_rows, total = [], 0.0
    for base in (folder, bank_folder):
        for (bench, corner), group in sorted(run_folders(base / "spec").items()):
            samples = f", {group['count']} samples" if group["count"] > 1 else ""
            run_rows.append([bench, corner + samples, f"`{group['folder'].relative_to(run)}`", utc(group["end"]),
                             f"{group['wall']:.1f}", f"{group['cpu']:.1f}"])
            total += group["cpu"]
    lines += table(["Bench", "Corner", "Folder", "Finished", "Wall time (min)", "CPU time (min)"], run_rows)
    fault_rows, fault_total = [], 0.0
    for base in (folder, bank_folder):
        for fault in sorted(path for path in (base / "faults").glob("*/run/spec") if path.is_dir()):
            for (bench, corner), group in sorted(run_folders(fault).items()):
                samples = f", {group['count']} samples" if group["count"] > 1 else ""
                fault_rows.append([fault.parent.parent.name, bench, corner + samples, f"{group['wall']:.1f}",
                                   f"{group['cpu']:.1f}"])
                fault_total += group["cpu"]
    if fault_rows:
        lines += ["", "The planted faults' reruns, each in a patched copy of the project, ran after the spec runs:", ""]
        lines += table(["Fault", "Bench", "Corner", "Wall time (min)", "CPU time (min)"], fault_rows)
        lines += ["", f"The spec runs used {total:.0f} CPU-minutes and the faults' reruns {fault_total:.0f}, "
                      f"{total + fault_total:.0f} in all."]
    else:
        lines += ["", f"The spec runs above used {total:.0f} CPU-minutes; the run folders hold no fault reruns."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="signoff output folder, build/signoff of a whole run")
    parser.add_argument("--out", required=True, help="datasheet to write")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--ci-minutes", type=float, help="wall time of the CI run that made it")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--config", default="signoff/menflat.toml")
    parser.add_argument("--bank-config", default="signoff/bank.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--netlists", default="build/netlist", help="leaf netlists for the area estimate")
    parser.add_argument("--plots", default="doc", help="folder of the plots")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"datasheet: an input lacks the key {error.args[0]!r}", file=sys.stderr)
        print("datasheet: nothing written", file=sys.stderr)
        return 1

    # write whole or not at all
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, out)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
