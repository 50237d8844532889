"""gm/ID and delay tables of the sg13_lv devices, built in ngspice.

Usage: python3 -m modest_key.tables OUTDIR

Writes OUTDIR/gmid_CORNER_DEVICE.csv (against VGS at VDS = VDD/2, W = 1 um, a few lengths) and
OUTDIR/delay.csv (a minimum inverter into a fan-out of four and into 10 fF, at tt, ss and ff).
"""

import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = [0.13, 0.2, 0.5, 1.0, 2.0]
VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
TEMP = {"tt": 27, "ss": -40, "ff": 85}
STEP = 0.02
DEVICES = {"nmos": ("sg13_lv_nmos", 1), "pmos": ("sg13_lv_pmos", -1)}
OPERATING_POINT = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]


def models(corner):
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return f".lib {folder}/cornerMOSlv.lib mos_{corner}\n"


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


def main(argv):
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        spiceinit(folder)
        for corner in VDD:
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
            for corner in VDD:
                writer.writerow([corner, VDD[corner], TEMP[corner],
                                 round(inverter_delay(corner, "fo4", folder), 2), round(inverter_delay(corner, "10f", folder), 2)])
    print(f"tables in {out}")


if __name__ == "__main__":
    main(sys.argv)
