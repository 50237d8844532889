"""gm/ID and delay tables of the sg13_lv devices, built in ngspice.

Usage: python3 -m modest_key.tables OUTDIR

Writes OUTDIR/gmid_CORNER_DEVICE.csv (against VGS at VDS = VDD/2, W = 1 um, a few lengths),
OUTDIR/delay.csv (a minimum inverter into a fan-out of four and into 10 fF, at tt, ss and ff) and
OUTDIR/id_CORNER.csv (drain current by width and length at |VGS| = |VDS| = VDD, and the off current
at VGS = 0 at the corner's temperature and at 85 C, at every corner of the limits file).
OUTDIR/id_extra_CORNER.csv holds the same currents for the sizes in circuits/ that the grid lacks, and
OUTDIR/id_stack_CORNER.csv the current of the series stacks in circuits/, every gate on and VDD across the stack.
"""

import csv
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff/modest_key.limits.toml"
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
STEP = 0.02
GMID_CORNERS = ["tt", "ss", "ff"]

ID_WIDTHS_UM = [0.15, 0.2, 0.3, 0.4, 0.45, 0.6, 0.8, 1.0, 1.6, 2.0]
ID_LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0]
HOT = 85
# sizes in circuits/ off the grid above, with their finger count, and last the header switch at minimum length
EXTRA_SIZES = [
    ("nmos", 0.5, 0.13, 1), ("nmos", 1.2, 0.13, 1), ("nmos", 1.5, 0.13, 1), ("nmos", 4.0, 0.13, 1),
    ("nmos", 6.0, 0.13, 1), ("nmos", 0.15, 0.35, 1), ("nmos", 0.15, 2.0, 1), ("nmos", 0.15, 3.0, 1),
    ("nmos", 2.0, 2.0, 1),
    ("pmos", 1.2, 0.13, 1), ("pmos", 1.5, 0.13, 1), ("pmos", 2.5, 0.13, 1), ("pmos", 3.0, 0.13, 1),
    ("pmos", 4.0, 0.13, 1), ("pmos", 0.3, 0.18, 1), ("pmos", 1.0, 0.18, 1), ("pmos", 0.3, 0.35, 1),
    ("pmos", 0.15, 2.0, 1), ("pmos", 0.3, 3.0, 1),
    ("pmos", 48.0, 0.18, 8), ("pmos", 96.0, 0.18, 16), ("pmos", 96.0, 0.13, 16),
]
# series stacks of the gates in circuits/: device, width, length, devices in series
STACKS = [
    ("nmos", 0.3, 0.13, 2), ("nmos", 0.45, 0.13, 2), ("nmos", 0.6, 0.13, 2), ("nmos", 0.8, 0.13, 2),
    ("nmos", 1.0, 0.13, 2), ("nmos", 1.2, 0.13, 2), ("nmos", 0.45, 0.13, 3), ("nmos", 0.6, 0.13, 3),
    ("nmos", 1.2, 0.13, 3), ("nmos", 1.5, 0.13, 3), ("nmos", 2.0, 0.13, 3), ("nmos", 4.0, 0.13, 4),
    ("pmos", 0.6, 0.13, 2), ("pmos", 0.8, 0.13, 2), ("pmos", 1.0, 0.13, 2), ("pmos", 1.2, 0.13, 2),
    ("pmos", 1.2, 0.13, 3), ("pmos", 2.0, 0.13, 3),
]
DEVICES = {"nmos": ("sg13_lv_nmos", 1), "pmos": ("sg13_lv_pmos", -1)}
OPERATING_POINT = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]


def read_corners(path=LIMITS):
    """Process, supply and temperature of every [[corner]] of a limits file, by name."""
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    corners = {}
    for corner in limits.get("corner", []):
        try:
            corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner {corner.get('name', '?')} lacks process, vdd or temp") from error
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    return corners


CORNERS = read_corners()
VDD = {name: vdd for name, (_, vdd, _) in CORNERS.items()}
TEMP = {name: temp for name, (_, _, temp) in CORNERS.items()}


def models(corner):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return f".lib {folder}/cornerMOSlv.lib mos_{CORNERS[corner][0]}\n"


def spiceinit(folder):
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0 or "error" in done.stdout.lower() and "no error" not in done.stdout.lower():
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def sweep(corner, device, length, folder):
    """Operating point against VGS for a 1 um wide device; values for an NMOS sense (VGS, ID positive)."""
    name, sign = DEVICES[device]
    vdd = VDD[corner]
    instance = f"@n.xm.n{name}"
    vectors = " ".join(f"{instance}[{parameter}]" for parameter in OPERATING_POINT)
    deck = (f"{device} gm/id sweep\n{models(corner)}.temp {TEMP[corner]}\n"
            f"vd d 0 {sign * vdd / 2}\nvg g 0 0\nxm d g 0 0 {name} w=1u l={length}u\n"
            f".control\nsave {vectors}\ndc vg 0 {sign * vdd} {sign * STEP}\n"
            f"set wr_singlescale\nwrdata sweep.dat {vectors}\n.endc\n.end\n")
    ngspice(deck, folder)
    rows = []
    for line in (Path(folder) / "sweep.dat").read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        vgs, *values = (float(word) for word in words)
        point = dict(zip(OPERATING_POINT, values))
        ids = abs(point["ids"])
        capacitance = point["cgg"] + point["cgsol"] + point["cgdol"]
        rows.append({
            "vgs": round(abs(vgs), 6),
            "id_per_w_ua_um": ids * 1e6,
            "gm_id": abs(point["gm"]) / ids if ids > 0 else math.nan,
            "gds_us_um": abs(point["gds"]) * 1e6,
            "ft_ghz": abs(point["gm"]) / (2 * math.pi * capacitance) * 1e-9 if capacitance > 0 else math.nan,
            "vth": abs(point["vth"]),
        })
    if not rows:
        raise RuntimeError(f"{device} {corner} L={length}: no sweep written")
    return rows


def inverter_delay(corner, load, folder):
    """Average of the rise and fall delay of a 0.3/0.13 NMOS, 0.6/0.13 PMOS inverter."""
    vdd = VDD[corner]
    if load == "fo4":
        loads = "\n".join(f"xnload{i} o{i} y 0 0 sg13_lv_nmos w=0.3u l=0.13u\nxpload{i} o{i} y vdd vdd sg13_lv_pmos w=0.6u l=0.13u"
                          for i in range(4))
    else:
        loads = f"cl y 0 {load}"
    deck = (f"inverter delay\n{models(corner)}.temp {TEMP[corner]}\nvdd vdd 0 {vdd}\n"
            f"vin a0 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)\n"
            "xn0 a a0 0 0 sg13_lv_nmos w=0.3u l=0.13u\nxp0 a a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u\n"
            "xn y a 0 0 sg13_lv_nmos w=0.3u l=0.13u\nxp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u\n"
            f"{loads}\n.tran 2p 8n\n.control\nrun\n"
            f"meas tran tfall trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1\n"
            f"meas tran trise trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1\n"
            "print (tfall+trise)/2*1e12\n.endc\n.end\n")
    out = ngspice(deck, folder)
    for line in out.split("\n"):
        if "=" in line and line.split("=")[0].strip().startswith("("):
            return float(line.split("=")[1])
    raise RuntimeError(f"no delay at {corner}, {load}")


def operating_points(count):
    """Control lines that print the current of every source v0 to v<count-1>, at the corner and at HOT."""
    prints = [" ".join(f"v{index}#branch" for index in range(start, min(start + 20, count)))
              for start in range(0, count, 20)]
    return ["op", *(f"print {line}" for line in prints), "echo corner_done",
            f"option temp={HOT}", "op", *(f"print {line}" for line in prints), "echo hot_done"]


def deck_head(title, corner):
    """First lines of a drain current deck: its title, the corner's models and temperature, and the supply."""
    return [f"{title}\n{models(corner)}.temp {TEMP[corner]}", f"vdd vdd 0 {VDD[corner]}"]


def id_deck(corner):
    """One op at the corner's temperature and one at 85 C; every device has its own drain source."""
    lines = deck_head("drain current by width and length", corner)
    names = []
    for device, (name, sign) in DEVICES.items():
        source, on_gate = ("0", "vdd") if sign > 0 else ("vdd", "0")
        drain = "vdd" if sign > 0 else "0"
        for width in ID_WIDTHS_UM:
            for length in ID_LENGTHS_UM:
                for state, gate in (("on", on_gate), ("off", source)):
                    index = len(names)
                    lines.append(f"v{index} d{index} {drain} 0")
                    lines.append(f"xm{index} d{index} {gate} {source} {source} {name} w={width}u l={length}u")
                    names.append((device, width, length, state))
    control = operating_points(len(names))
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""]), names


def parse_currents(text, count):
    """Branch currents in amperes of v0 .. v<count-1>, from the corner op and then the 85 C op.

    Returns two lists of magnitudes. Fails when a current is missing, repeated or not a number.
    """
    parts = text.split("corner_done")
    if len(parts) != 2 or "hot_done" not in parts[1]:
        raise ValueError("the op output lacks its corner or 85 C part")
    results = []
    for part in (parts[0], parts[1].split("hot_done")[0]):
        found = {}
        for line in part.splitlines():
            words = line.split("=")
            if len(words) != 2 or not words[0].strip().endswith("#branch"):
                continue
            name = words[0].strip()
            try:
                index = int(name[1:-len("#branch")])
                value = float(words[1])
            except ValueError as error:
                raise ValueError(f"unreadable current: {line.strip()}") from error
            if index in found or not math.isfinite(value):
                raise ValueError(f"current {name} repeated or not finite")
            found[index] = abs(value)
        missing = [index for index in range(count) if index not in found]
        if missing:
            raise ValueError(f"{len(missing)} currents missing, first v{missing[0]}")
        results.append([found[index] for index in range(count)])
    return results


def significant(value):
    return float(f"{value:.4g}")


def current_rows(names, corner_currents, hot_currents, fields):
    """On current in uA and uA/um, off current in nA/um at the corner and at 85 C, a row for each distinct leading
    part of the names (device, width, length and any more fields); each name ends with its state, on or off."""
    table = {}
    for (*key, state), current, hot in zip(names, corner_currents, hot_currents):
        row = table.setdefault(tuple(key), dict(zip(fields, key)))
        width = row["w_um"]
        if state == "on":
            row["id_ua"] = significant(current * 1e6)
            row["id_ua_um"] = significant(current * 1e6 / width)
        else:
            row["ioff_na_um"] = significant(current * 1e9 / width)
            row[f"ioff_{HOT}c_na_um"] = significant(hot * 1e9 / width)
    columns = fields + ["id_ua", "id_ua_um", "ioff_na_um", f"ioff_{HOT}c_na_um"]
    rows = list(table.values())
    if any(set(row) != set(columns) for row in rows):
        raise ValueError("a device lacks its on or off current")
    return columns, rows


def id_rows(names, corner_currents, hot_currents):
    """Rows of id_CORNER.csv."""
    return current_rows(names, corner_currents, hot_currents, ["device", "w_um", "l_um"])


def extra_deck(corner):
    """As id_deck, for EXTRA_SIZES; a device of several fingers gets ng, and w stays its total width."""
    lines = deck_head("drain current of the other sizes", corner)
    names = []
    for device, width, length, fingers in EXTRA_SIZES:
        name, sign = DEVICES[device]
        source, on_gate = ("0", "vdd") if sign > 0 else ("vdd", "0")
        drain = "vdd" if sign > 0 else "0"
        split = f" ng={fingers}" if fingers > 1 else ""
        for state, gate in (("on", on_gate), ("off", source)):
            index = len(names)
            lines.append(f"v{index} d{index} {drain} 0")
            lines.append(f"xm{index} d{index} {gate} {source} {source} {name} w={width}u l={length}u{split}")
            names.append((device, width, length, fingers, state))
    control = operating_points(len(names))
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""]), names


def extra_rows(names, corner_currents, hot_currents):
    """Rows of id_extra_CORNER.csv: the columns of id_CORNER.csv with the finger count after the length."""
    return current_rows(names, corner_currents, hot_currents, ["device", "w_um", "l_um", "fingers"])


def stack_deck(corner):
    """Each stack of STACKS between its own drain source and the rail, every gate on, bulks on the source rail."""
    lines = deck_head("drain current of series stacks", corner)
    names = []
    for device, width, length, series in STACKS:
        name, sign = DEVICES[device]
        rail, gate = ("0", "vdd") if sign > 0 else ("vdd", "0")
        index = len(names)
        lines.append(f"v{index} d{index} {'vdd' if sign > 0 else '0'} 0")
        nodes = [f"d{index}"] + [f"s{index}_{step}" for step in range(1, series)] + [rail]
        for step in range(series):
            lines.append(f"xm{index}_{step} {nodes[step]} {gate} {nodes[step + 1]} {rail} {name} w={width}u l={length}u")
        names.append((device, width, length, series))
    control = operating_points(len(names))
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""]), names


def stack_rows(names, currents):
    """Rows of id_stack_CORNER.csv: the current of each stack in uA."""
    if len(currents) != len(names):
        raise ValueError(f"{len(names)} stacks but {len(currents)} currents")
    columns = ["device", "w_um", "l_um", "series", "id_ua"]
    return columns, [{"device": device, "w_um": width, "l_um": length, "series": series,
                      "id_ua": significant(current * 1e6)}
                     for (device, width, length, series), current in zip(names, currents)]


def drain_currents(corner, folder):
    deck, names = id_deck(corner)
    corner_currents, hot_currents = parse_currents(ngspice(deck, folder), len(names))
    return id_rows(names, corner_currents, hot_currents)


def main(argv):
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        for corner in GMID_CORNERS:
            for device in DEVICES:
                with open(out / f"gmid_{corner}_{device}.csv", "w", newline="") as stream:
                    writer = None
                    for length in LENGTHS_UM:
                        for row in sweep(corner, device, length, folder):
                            row = {"l_um": length, **row}
                            writer = writer or csv.DictWriter(stream, row.keys())
                            if stream.tell() == 0:
                                writer.writeheader()
                            writer.writerow(row)
        with open(out / "delay.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["corner", "vdd", "temp", "fo4_ps", "c10f_ps"])
            for corner in GMID_CORNERS:
                writer.writerow([corner, VDD[corner], TEMP[corner],
                                 round(inverter_delay(corner, "fo4", folder), 2), round(inverter_delay(corner, "10f", folder), 2)])
        for corner in CORNERS:
            columns, rows = drain_currents(corner, folder)
            with open(out / f"id_{corner}.csv", "w", newline="") as stream:
                writer = csv.DictWriter(stream, columns)
                writer.writeheader()
                writer.writerows(rows)
            deck, names = extra_deck(corner)
            columns, rows = extra_rows(names, *parse_currents(ngspice(deck, folder), len(names)))
            with open(out / f"id_extra_{corner}.csv", "w", newline="") as stream:
                writer = csv.DictWriter(stream, columns)
                writer.writeheader()
                writer.writerows(rows)
            deck, names = stack_deck(corner)
            columns, rows = stack_rows(names, parse_currents(ngspice(deck, folder), len(names))[0])
            with open(out / f"id_stack_{corner}.csv", "w", newline="") as stream:
                writer = csv.DictWriter(stream, columns)
                writer.writeheader()
                writer.writerows(rows)
    print(f"tables in {out}")


if __name__ == "__main__":
    main(sys.argv)
