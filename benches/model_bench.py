"""Start-up error model bench: flip points of 100 cells through the array's power-up, the skew string's code map and
the node noise, then the model's figures; run by signoff as a command bench.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

from benches.stimulus import datasheet_code
from modest_key import model

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CELLS = 100
ROWS = 16
# cells on a wordline of the array, and the gate load of one cell's two access devices on it
ROW_CELLS = 16
ACCESS_PAIR_F = 0.6e-15
# the array's supply load beyond the header's own 300 fF: 300 fF of grid, the vdda wiring of the 16 drawn
# columns (31.7 fF each in the column's extraction) and about 1.2 fF a cell
ARRAY_GRID_F = 300e-15 + 16 * 31.7e-15
CELL_SUPPLY_F = 1.2e-15
RELEASE_AT_NS = 2.0
RELEASE_NS = 80.0
EDGE_NS = 0.1
SUPPLY = 1.2


def row_of(cell):
    return cell % ROWS


# the drawn cell is taken from the extracted column at this row, away from both ends of the array
DRAWN_ROW = 5
DRAWN_PORTS = {"bl": "bl", "blb": "blb", f"wl{DRAWN_ROW}": "wl", "vdda": "vdda", "vss": "vss",
               f"xcell{DRAWN_ROW}_q": "q", f"xcell{DRAWN_ROW}_qb": "qb"}


def drawn_cell(netlist_text):
    """mk_bitcell_drawn: one cell of the extracted mk_column, its six devices with their drawn junctions and its
    wiring capacitance, or None when the column in the netlist is not the extracted one. Coupling to the
    neighbouring cells' nodes and wordlines (a few aF) goes to vss."""
    body = re.search(r"^\.subckt mk_column .*?^\.ends", netlist_text, re.M | re.S)
    if not body:
        raise BenchError("the netlist has no mk_column")
    own = {f"xcell{DRAWN_ROW}_q", f"xcell{DRAWN_ROW}_qb"}
    devices, capacitors = [], []
    for line in body[0].splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C") and own & {words[1], words[2]}:
            capacitors.append(words)
        elif len(words) > 5 and words[0].upper().startswith("X") and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos") \
                and own & {words[1], words[3]}:
            devices.append(words)
    if not devices:
        return None
    if len(devices) != 6:
        raise BenchError(f"the extracted cell of row {DRAWN_ROW} has {len(devices)} devices, not 6")
    port = lambda net: DRAWN_PORTS.get(net, "vss")
    lines = [f"* row {DRAWN_ROW} of the extracted column", ".subckt mk_bitcell_drawn bl blb wl vdda vss"]
    for number, words in enumerate(devices):
        lines.append(" ".join([f"xd{number}"] + [port(net) for net in words[1:5]] + words[5:]))
    for number, words in enumerate(capacitors):
        ends = [port(net) for net in words[1:3]]
        if ends[0] != ends[1]:
            lines.append(f"cw{number} {ends[0]} {ends[1]} {words[3]}")
    return "\n".join(lines + [".ends"]) + "\n"


def bench_cell(netlist):
    """The cell that the model's decks simulate, from the netlist file: the drawn cell's subcircuit (None for a
    schematic column, whose cell comes from circuits/mk_bitcell.sp) and the name to instantiate."""
    drawn = drawn_cell(Path(netlist).read_text())
    return drawn, "mk_bitcell_drawn" if drawn else "mk_bitcell"


def fixture(cells=CELLS, source_um=2.0, cell_name="mk_bitcell"):
    """The cells, each on its own bitline pair and skew sources, under the decoder's release and the header's ramp.

    A skew u toward 1 puts u on the q side and 0 on the qb side, a negative one -u on the qb side. Each side has its
    own source behind about the string's source resistance at code 2 (rppd, 1.2 kohm) and a skew switch of
    mk_precharge's size."""
    lines = [f".include {ROOT}/circuits/mk_bitcell.sp", f".include {STDCELL}", ""]
    values = sources(SUPPLY)
    lines += ["* supplies", source_line("vdd", "vdd", values["vdd"]), source_line("vio", "vio", values["vio"]), ""]
    # every power-up starts from the operating point with hold, the skew lines and preset high; the preset's edges,
    # which took three tenths of a power-up's Newton iterations, settled into the same state within a few microvolts
    lines += ["* control through kit buffers, edges of 100 ps",
              *(source_line(f"v{node}", f"{node}_a", values[f"v{node}"]) for node in ("hold", "lines", "preset", "pwr")),
              "xbhold hold hold_a vio 0 sg13g2_buf_1",
              "xblines lines lines_a vio 0 sg13g2_buf_1",
              "xbpreset preset preset_a vio 0 sg13g2_buf_1",
              "xbpwr pwr_en pwr_a vio 0 sg13g2_buf_1", ""]
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines += ["* decoder, static but for preset and hold",
              f"xdecoder 0 0 0 0 0 0 preset hold {wordlines} vdd 0 mk_decoder", ""]
    lines += ["* header, with the supply load of the cells that are not here",
              "xheader pwr_en vdda vdda_ok vdd 0 mk_header",
              f"cgrid vdda 0 {ARRAY_GRID_F + (256 - cells) * CELL_SUPPLY_F:.4g}",
              "cok vdda_ok 0 10f", ""]
    lines += ["* wordline wire and the access gates of the cells that are not here"]
    for row in range(ROWS):
        present = sum(1 for cell in range(cells) if row_of(cell) == row)
        lines.append(f"cwl{row} wl{row} 0 {13e-15 + (ROW_CELLS - present) * ACCESS_PAIR_F:.4g}")
    lines += ["", "* cells"]
    for cell in range(cells):
        lines += [f"x{cell} bl{cell} blb{cell} wl{row_of(cell)} vdda 0 {cell_name}",
                  f"vsq{cell} sq{cell} 0 0", f"vsqb{cell} sqb{cell} 0 0"]
        lines += [f"xrq{cell} sq{cell} rq{cell} 0 rppd w=0.5e-6 l={source_um}e-6",
                  f"xrqb{cell} sqb{cell} rqb{cell} 0 rppd w=0.5e-6 l={source_um}e-6"]
        lines += [f"xsq{cell} bl{cell} lines rq{cell} 0 sg13_lv_nmos w=0.15u l=0.13u",
                  f"xsqb{cell} blb{cell} lines rqb{cell} 0 sg13_lv_nmos w=0.15u l=0.13u",
                  f"cbl{cell} bl{cell} 0 8f", f"cblb{cell} blb{cell} 0 8f"]
    return "\n".join(lines) + "\n"


def sources(supply):
    """The fixture's sources at a supply: the rails, hold and the skew lines steady, preset falling at the release
    and the header's enable rising after it; each a DC value or the points of a PWL."""
    release, ramp, edge = RELEASE_AT_NS * 1e-9, (RELEASE_AT_NS + RELEASE_NS) * 1e-9, EDGE_NS * 1e-9
    return {"vdd": supply, "vio": supply, "vhold": supply, "vlines": supply,
            "vpreset": (0, supply, release, supply, release + edge, 0), "vpwr": (0, 0, ramp, 0, ramp + edge, supply)}


def points(values):
    return " ".join(f"{value:.6g}" for value in values)


def source_line(name, node, value):
    return f"{name} {node} 0 " + (f"pwl({points(value)})" if isinstance(value, tuple) else f"dc {value:g}")


def alter_sources(supply):
    return [f"alter @{name}[pwl] = [ {points(value)} ]" if isinstance(value, tuple) else f"alter {name} dc={value:g}"
            for name, value in sources(supply).items()]


CONDITIONS = (("enroll", 27.0, 1.2), ("cold_low", -40.0, 1.08), ("cold_high", -40.0, 1.32), ("hot_low", 85.0, 1.08),
              ("hot_high", 85.0, 1.32))
# a 0.5 ns step gave the flip points of a 0.1 ns run within 0.4 mV and their drifts within 0.25 mV at a third of
# its CPU time; a run stops before any cell snaps, where the kit's runaway was seen
STEP_NS = 0.5
# a power-up ends at the first time point at which the largest node difference passes LINEAR_V, before any cell
# snaps, and the flip points are read at the last point before it, where they are close to linear in the skew
LINEAR_V = 0.1
BOUND_NS = 400.0
COARSE_V = 4e-3
FINE_V = 2e-3
END_V = 3e-3
NOISE_BAND = (1e3, 1e11)
BOLTZMANN = 1.380649e-23
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


class BenchError(RuntimeError):
    pass


def check(text, where):
    found = ERRORS.search(text)
    if found:
        line = text[found.start():].split("\n")[0]
        raise BenchError(f"{where}: ngspice: {line.strip()}")


def batch(deck, folder, name):
    """One ngspice run in batch mode; its log is NAME.log."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    check(text, name)
    if done.returncode:
        raise BenchError(f"{name}: ngspice exit code {done.returncode}")
    return text


class Session:
    """One ngspice process in pipe mode, so that every power-up of a run sees the same mismatch draw."""

    def __init__(self, deck, folder, name):
        (folder / f"{name}.sp").write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0
        self.name = name

    def run(self, commands):
        self.marks += 1
        mark = f"@@done{self.marks}"
        self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"{self.name}: ngspice ended early; see {self.name}.log")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        text = "".join(lines)
        check(text, self.name)
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


def spread_sources(cells):
    """The largest node difference of all cells, as a tree of B sources of ten inputs each."""
    lines, names = [], []
    for group in range(0, cells, 10):
        terms = [f"abs(v(x{cell}.q)-v(x{cell}.qb))" for cell in range(group, min(group + 10, cells))]
        expression = terms[0]
        for term in terms[1:]:
            expression = f"max({expression},{term})"
        lines.append(f"bspread{group} spread{group} 0 v={expression}")
        names.append(f"v(spread{group})")
    expression = names[0]
    for name in names[1:]:
        expression = f"max({expression},{name})"
    lines.append(f"bspread spread 0 v={expression}")
    return lines


def cells_deck(header, netlist, cells=CELLS):
    saves = " ".join(f"v(x{cell}.q) v(x{cell}.qb)" for cell in range(cells))
    drawn, cell_name = bench_cell(netlist)
    return "\n".join([f"modest-key model: flip points of {cells} cells", f".include {header}", f".include {netlist}",
                      drawn or "* no extracted column: the schematic cell",
                      fixture(cells, cell_name=cell_name), *spread_sources(cells), "",
                      "* temperature probe, checked against each condition", "btemp tsense 0 v=temper", "",
                      f".save v(vdda) v(vdd) v(tsense) v(spread) {saves}", ".end", ""])


class Powerup:
    """Waveforms of one power-up: time (s), VDDA, supply, temperature and the node difference of every cell."""

    def __init__(self, path, cells):
        with open(path) as stream:
            names = [name.lower() for name in stream.readline().split()]
            data = numpy.loadtxt(stream, ndmin=2)
        if data.shape[0] < 3 or data.shape[1] != len(names):
            raise BenchError(f"{path}: {data.shape[0]} time points of {data.shape[1]} columns")
        column = {}
        for index, name in enumerate(names):
            column.setdefault(name[2:-1] if name.startswith("v(") else name, index)
        try:
            self.time = data[:, column["time"]]
            self.vdda, self.vdd, self.temperature = (data[:, column[name]] for name in ("vdda", "vdd", "tsense"))
            self.difference = numpy.array([data[:, column[f"x{cell}.q"]] - data[:, column[f"x{cell}.qb"]]
                                           for cell in range(cells)])
        except KeyError as error:
            raise BenchError(f"{path}: no vector {error}") from None

    def at(self, time):
        return numpy.array([numpy.interp(time, self.time, row) for row in self.difference])


class Search:
    def __init__(self, session, folder, cells=CELLS):
        self.session, self.folder, self.cells = session, folder, cells
        self.count = 0
        self.ramp_s = (RELEASE_AT_NS + RELEASE_NS) * 1e-9

    def condition(self, name, temperature, supply):
        # the sources and temperature are altered in place, since a reset would parse the whole deck again (about
        # 6 s of CPU); they give the same waveforms as a reset. delete also drops the saves, which are set again
        nodes = ["v(vdda)", "v(vdd)", "v(tsense)", "v(spread)"] + [f"v(x{cell}.{side})" for cell in range(self.cells)
                                                                    for side in ("q", "qb")]
        saves = [f"save {' '.join(nodes[start:start + 40])}" for start in range(0, len(nodes), 40)]
        self.session.run(alter_sources(supply) + [f"option temp={temperature}", "delete all"] + saves
                         + [f"stop when v(spread) > {LINEAR_V}"])
        self.where = (name, temperature, supply)

    def powerup(self, skews):
        self.count += 1
        tag = f"{self.where[0]}_{self.count}"
        commands = []
        for cell, skew in enumerate(skews):
            commands += [f"alter vsq{cell} dc={max(skew, 0.0):.7e}", f"alter vsqb{cell} dc={max(-skew, 0.0):.7e}"]
        commands += [f"tran 1n {BOUND_NS}n 0 {STEP_NS}n",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {tag}.dat all", "destroy all"]
        self.session.run(commands)
        run = Powerup(self.folder / f"{tag}.dat", self.cells)
        name, temperature, supply = self.where
        if abs(run.temperature[-1] - temperature) > 0.01 or abs(run.vdd[-1] - supply) > 1e-6:
            raise BenchError(f"{tag}: ran at {run.temperature[-1]:g} C and {run.vdd[-1]:g} V, not {temperature:g} C "
                             f"and {supply:g} V")
        if run.time[-1] <= self.ramp_s:
            raise BenchError(f"{tag}: stopped at {run.time[-1] * 1e9:.1f} ns, before the ramp")
        return run

    def common_time(self, runs):
        """The last time point of these power-ups at which every cell's difference is under LINEAR_V."""
        end = min(run.time[-1] for run in runs)
        grid = runs[0].time[(runs[0].time >= self.ramp_s) & (runs[0].time <= end)]
        best = None
        for time in grid:
            if max(numpy.max(numpy.abs(run.at(time))) for run in runs) > LINEAR_V:
                break
            best = time
        if best is None:
            raise BenchError(f"{self.where[0]}: a node difference already passed {LINEAR_V} V when the ramp began")
        return best


def secant(skew_a, skew_b, difference_a, difference_b):
    """Skew at which each cell's difference crosses zero, and its slope, from two power-ups."""
    slope = (difference_b - difference_a) / (skew_b - skew_a)
    if numpy.any(slope <= 0):
        raise BenchError(f"{int(numpy.sum(slope <= 0))} cells lose their difference as the skew toward 1 rises")
    return skew_a - difference_a / slope, slope


def enrollment(search):
    """Flip points at 27 C and 1.20 V in applied skew toward 1 (volts), each cell's slope as a share of the median,
    the release gain and the VDDA at which the flip points are read."""
    cells = search.cells
    search.condition(*CONDITIONS[0])

    # coarse pair from the plain power-up
    zero = numpy.zeros(cells)
    first, second = search.powerup(zero), search.powerup(zero + COARSE_V)
    time = search.common_time([first, second])
    coarse, _ = secant(zero, zero + COARSE_V, first.at(time), second.at(time))
    gain = float(numpy.median((second.at(search.ramp_s) - first.at(search.ramp_s)) / COARSE_V))

    # fine pair about the coarse flip points
    low, high = search.powerup(coarse - FINE_V), search.powerup(coarse + FINE_V)
    time = search.common_time([low, high])
    enrolled, slope = secant(coarse - FINE_V, coarse + FINE_V, low.at(time), high.at(time))
    metastable = float(numpy.interp(time, low.time, low.vdda))
    return enrolled, slope / numpy.median(slope), gain, metastable


def ends(search, enrolled, relative):
    """Flip points at each end of the range from one power-up each, every cell offset from its enrolled flip
    point by END_V either way. The common slope comes from the offsets, each cell's share of it from the
    enrollment pair."""
    cells = search.cells
    alternate = numpy.array([1.0 if (cell // ROWS + cell) % 2 else -1.0 for cell in range(cells)])
    found = {}
    for condition in CONDITIONS[1:]:
        search.condition(*condition)
        skews = enrolled + END_V * alternate
        run = search.powerup(skews)
        time = search.common_time([run])
        scaled = run.at(time) / relative
        common = float(numpy.sum(scaled * (skews - enrolled)) / numpy.sum((skews - enrolled) ** 2))
        if common <= 0:
            raise BenchError(f"{condition[0]}: the node differences do not follow the skew")
        found[condition[0]] = skews - scaled / common
    return found


def string_deck(header, netlist):
    lines = ["modest-key model: VSK of every skew code at 27 C and 1.20 V", f".include {header}", f".include {netlist}",
             f".include {STDCELL}", "", "vdd vdd 0 1.2", "ven en_a 0 1.2", "vcode code 0 0"]
    # the codes are one DC sweep, so that each starts from the solution of the code before (a third of the
    # iterations of an op from scratch each), and each bit is decoded from the swept code
    lines += [f"bs{bit} s{bit}_a 0 v=1.2*(floor(v(code)/{2 ** bit}+1e-3)-2*floor(v(code)/{2 ** (bit + 1)}+1e-3))"
              for bit in range(4)]
    lines += ["xben ref_en en_a vdd 0 sg13g2_buf_1"]
    lines += [f"xbs{bit} skew{bit} s{bit}_a vdd 0 sg13g2_buf_1" for bit in range(4)]
    lines += ["xref ref_en skew0 skew1 skew2 skew3 vsk vz vdd 0 mk_skew_ref", "* bitlines behind their skew switches",
              "cvsk vsk 0 0.5p", "cvz vz 0 0.5p", "", ".control", "option temp=27", "dc vcode 0 15 1"]
    for code in range(16):
        lines += [f"let vsk_c{code} = v(vsk)[{code}]", f"let vz_c{code} = v(vz)[{code}]", f"print vsk_c{code} vz_c{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def string_map(text):
    codes = {}
    for code in range(16):
        found = re.search(rf"^vsk_c{code} = (\S+)", text, re.M)
        zero = re.search(rf"^vz_c{code} = (\S+)", text, re.M)
        if not found or not zero:
            raise BenchError(f"string: no VSK for code {code}")
        codes[code] = float(found[1]) - float(zero[1])
    return codes


def noise_deck(header, netlist, metastable):
    """The cell of the cells deck, the drawn one when the netlist holds the extracted column."""
    drawn, cell_name = bench_cell(netlist)
    return "\n".join([
        "modest-key model: differential node noise at the metastable point", f".include {header}",
        drawn or f".include {ROOT}/circuits/mk_bitcell.sp", "",
        "* one cell at the supply where the enrollment reading is taken",
        f"vvdda vdda 0 dc {metastable:.6f} ac 1", f"x1 0 0 0 vdda 0 {cell_name}",
        f".nodeset v(x1.q)={metastable / 2:.6f} v(x1.qb)={metastable / 2:.6f}", "",
        "* one rppd unit fed by an ideal current, to show that the kit's resistor makes thermal noise",
        "ir 0 rn dc 1u ac 1", "xrcheck rn 0 0 rppd w=0.5e-6 l=10e-6", "",
        "* KLU breaks .noise", ".option sparse", "", ".control"] + [
        line for temperature in (27, 85) for line in (
            f"option temp={temperature}", "op", f"let q_{temperature} = v(x1.q)", f"let qb_{temperature} = v(x1.qb)",
            f"let r_{temperature} = v(rn)/1u", f"print q_{temperature} qb_{temperature} r_{temperature}",
            f"noise v(x1.q,x1.qb) vvdda dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
            f"let node_{temperature} = onoise_total", f"print node_{temperature}",
            "noise v(rn) ir dec 1 1e3 1e4", "setplot previous", f"let rppd_{temperature} = onoise_spectrum[0]",
            f"print rppd_{temperature}")] + [".endc", ".end", ""])


def value(text, name):
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if not found:
        raise BenchError(f"noise: no value of {name}")
    number = float(found[-1])
    if not math.isfinite(number):
        raise BenchError(f"noise: {name} is {number}")
    return number


def noise_figures(text):
    """Node noise at each temperature, and the rppd unit's noise against 4kTR."""
    figures = {}
    for temperature in (27, 85):
        if abs(value(text, f"q_{temperature}") - value(text, f"qb_{temperature}")) > 0.05:
            raise BenchError(f"noise: the cell left its metastable point at {temperature} C")
        resistance = value(text, f"r_{temperature}")
        thermal = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)
        figures[temperature] = (value(text, f"node_{temperature}"), value(text, f"rppd_{temperature}") / thermal)
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_bench: {error} is not set", file=sys.stderr)
        return 2
    session = None
    try:
        codes = string_map(batch(string_deck(header, netlist), folder, "string"))
        session = Session(cells_deck(header, netlist), folder, "cells")
        session.run(["set wr_singlescale", "set wr_vecnames"])
        search = Search(session, folder)
        enrolled, relative, gain, metastable = enrollment(search)
        found = dict(ends(search, enrolled, relative), enroll=enrolled)
        session.close()
        noise = noise_figures(batch(noise_deck(header, netlist, metastable), folder, "noise"))
    except (OSError, BenchError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        if session:
            session.close()
        return 1

    offsets = {name: [-flip for flip in flips] for name, flips in found.items()}
    cells = model.Cells(offsets["enroll"], {end: offsets[end] for end in model.ENDS})
    (folder / "cells.txt").write_text(model.format_cells(cells))
    (folder / "codes.txt").write_text("".join(f"{code} {volts:.6e}\n" for code, volts in codes.items()))
    node_noise = max(figure[0] for figure in noise.values())
    rppd_ratio = min(figure[1] for figure in noise.values())
    if not 0.8 < rppd_ratio < 1.25:
        print(f"model_bench: the rppd unit gives {rppd_ratio:.3f} of its thermal noise", file=sys.stderr)
        return 1
    try:
        fitted = model.fit(cells, node_noise, gain)
        model.report(fitted, cells, codes, datasheet_code(ROOT))
    except model.ModelError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(f"vsk_datasheet_mv = {1e3 * codes[datasheet_code(ROOT)]:.4f}")
    print(f"release_gain = {gain:.4f}")
    print(f"vdda_metastable_v = {metastable:.4f}")
    for temperature, (node, ratio) in noise.items():
        print(f"node_noise_{temperature}c_mv = {1e3 * node:.4f}")
        print(f"rppd_noise_ratio_{temperature}c = {ratio:.4f}")
    print(f"powerups = {search.count}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
