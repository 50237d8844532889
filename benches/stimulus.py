"""Input vectors of the macro-level benches, and the schedules that their post scripts read.

Usage: python3 benches/stimulus.py OUTDIR
Writes OUTDIR/BENCH/player_table.svh and OUTDIR/BENCH/schedule.json for the benches macro and leakage, whose pins
are played through d_cosim, and OUTDIR/BENCH/stimulus.inc for release and powerup, which drive the array core alone.
"""

import json
import re
import sys
from pathlib import Path

PERIOD_NS = 20.0
DISCHARGE = 2
PRESET = 3
RELEASE = 4
# the player holds each ramp until it sees VDDA_OK at a falling clock edge, then plays the clearing access, the
# reads and the cycle that lands the last word, and a ramp lasts at most RAMP_CYCLES + 1 + READS cycles; so VDDA_OK
# must be seen within 17 cycles (340 ns) of PWR_EN, and it comes 305.4 ns after PWR_EN at ss, -40 C (header bench
# in the CI run of commit 7c97e01, with the drawn columns' vdda wiring of 31.7 fF each)
RAMP_CYCLES = 18
# rows read through Q after each power-up; the other rows are compared at the cell nodes
READS = 1
READBACK_ROWS = 2
IDLE = 5
MODES = {"plain": 0b00, "toward_zero": 0b01, "toward_one": 0b10}
PINS = (["clk", "ce", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)]
        + ["pwr_en", "preset", "skew_mode0", "skew_mode1"] + [f"skew{i}" for i in range(4)] + ["ref_en"])

# array core inputs, driven by the array benches in place of mk_ctrl
ARRAY_PINS = (["ck"] + [f"a{i}" for i in range(4)] + ["wle", "preset_g", "hold", "pre_n", "wen", "sae", "bl_z", "bl_s",
              "blb_z", "blb_s"] + [f"d{i}" for i in range(16)] + ["pwr_en", "ref_en"] + [f"skew{i}" for i in range(4)])
# mk_ctrl's break-before-make steps, with room for its delay chains at ss
BREAK_NS = 2.0
# VDDA passes 0.3 V within this many cycles of PWR_EN at the slowest corner
CROSSING_CYCLES = 5
# VDDA passes 0.9·VDD, with every cell resolved, within this many cycles of PWR_EN at the slowest corner
# (282 ns at ss, -40 C)
RESOLVED_CYCLES = 15


def datasheet_code(root):
    text = (Path(root) / "circuits" / "datasheet_skew.param").read_text()
    return int(re.search(r"datasheet_skew\s*=\s*(\d+)", text)[1])


def pattern(row):
    """Checkerboard: every column holds both values, and every bit toggles between rows."""
    return 0x5555 if row % 2 == 0 else 0xAAAA


class Schedule:
    """Entries of a player's table, one clock cycle each but for a held ramp, which lasts until VDDA_OK."""

    def __init__(self):
        self.cycles = []
        self.holds = {}
        self.state = dict.fromkeys(PINS, 0)
        self.events = {"powerups": [], "writes": [], "readback": []}

    def cycle(self, clock=True, **pins):
        """One clock cycle; pins change at the falling edge before it, so they meet setup and hold."""
        self.state.update(pins)
        self.cycles.append(dict(self.state, clk=int(clock)))
        return len(self.cycles) - 1

    @staticmethod
    def bus(name, width, value):
        return {f"{name}{bit}": value >> bit & 1 for bit in range(width)}

    def powerup(self, mode, code, reads=1, prelude=True):
        """Discharge, preset, release and ramp. CE stays high from PWR_EN on and the player steps the address
        through the rows, so the macro's own hold logic picks the clearing access and the first read.

        Without the prelude a plain power-up ramps after one idle cycle. That is only for a run that starts from
        the discharged operating point with the hold state set (VDDA, the cell nodes and the bitlines at VSS, the
        wordlines low) and reads no start-up value against a skewed one: the release's wordline fall moves the
        cell nodes, so a plain value compared with skewed values needs the same preset and release (design
        failures)."""
        skewed = mode != "plain"
        if not prelude and (skewed or self.cycles):
            raise ValueError("only a plain power-up from the operating point may leave out its prelude")
        for _ in range(DISCHARGE if prelude else 1):
            self.cycle(pwr_en=0, preset=0, ce=0, we=0, ref_en=0)
        preset = release = None
        if prelude:
            preset = self.cycle(preset=1, ref_en=int(skewed), **self.bus("skew_mode", 2, MODES[mode]),
                                **self.bus("skew", 4, code))
            for _ in range(PRESET - 1):
                self.cycle()
            release = self.cycle(preset=0)
            for _ in range(RELEASE - 1):
                self.cycle()
        ramp = self.cycle(pwr_en=1, ce=1, **self.bus("a", 4, 0))
        self.holds[ramp] = {"after": 2 + reads, "limit": RAMP_CYCLES + 1 + reads}
        self.events["powerups"].append({"mode": mode, "preset": preset, "release": release, "ramp": ramp,
                                        "reads": reads})

    def write_and_read(self):
        self.cycle(ref_en=0, **self.bus("skew_mode", 2, 0))
        for row in range(READBACK_ROWS):
            self.events["writes"].append(self.cycle(ce=1, we=1, **self.bus("a", 4, row), **self.bus("d", 16, pattern(row))))
        for row in range(READBACK_ROWS):
            self.events["readback"].append(self.cycle(ce=1, we=0, **self.bus("a", 4, row)))

    def bound_cycles(self):
        """Cycles of the longest run, every ramp held to its limit."""
        return len(self.cycles) + sum(hold["limit"] - 1 for hold in self.holds.values())

    def player_table(self, name):
        """The table that benches/player.sv includes: each entry's pins, top bit first as on the player's output,
        and the hold of each ramp (the cycles after VDDA_OK is seen, and the most cycles it may last)."""
        order = ["clk", "ce", "we"] + [f"a{bit}" for bit in range(3, -1, -1)] + [f"d{bit}" for bit in range(15, -1, -1)] \
            + ["pwr_en", "preset", "skew_mode1", "skew_mode0"] + [f"skew{bit}" for bit in range(3, -1, -1)] + ["ref_en"]
        lines = [f"// pins of the {name} bench, one entry a cycle; written by benches/stimulus.py",
                 f"localparam int ENTRIES = {len(self.cycles)};", "",
                 "function automatic logic [31:0] entry_pins(input int entry);", "    case (entry)"]
        for number, state in enumerate(self.cycles):
            lines.append(f"        {number}: entry_pins = 32'b{''.join(str(state[pin]) for pin in order)};")
        lines += ["        default: entry_pins = '0;", "    endcase", "endfunction", "",
                  "function automatic int entry_after(input int entry);", "    case (entry)"]
        lines += [f"        {number}: entry_after = {hold['after']};" for number, hold in self.holds.items()]
        lines += ["        default: entry_after = 0;", "    endcase", "endfunction", "",
                  "function automatic int entry_limit(input int entry);", "    case (entry)"]
        lines += [f"        {number}: entry_limit = {hold['limit']};" for number, hold in self.holds.items()]
        lines += ["        default: entry_limit = 0;", "    endcase", "endfunction"]
        return "\n".join(lines) + "\n"


def macro(code):
    """Plain power-up and its start-up word, a write and read-back, then the two skewed power-ups.

    SKEW_MODE stays at 01 through the reads after the test toward 0, so the read current shows any skew switch
    left on."""
    schedule = Schedule()
    schedule.powerup("plain", code, reads=READS)
    schedule.write_and_read()
    schedule.powerup("toward_zero", code, reads=READS)
    schedule.powerup("toward_one", code, reads=READS)
    schedule.cycle(ce=0)
    return schedule


def leakage(code):
    """A plain power-up from the operating point and its clearing access, then the clock stops with the array
    holding its start-up state. The sequence of phases is the macro bench's to run."""
    schedule = Schedule()
    schedule.powerup("plain", code, reads=READS, prelude=False)
    schedule.cycle(ce=0)
    for _ in range(IDLE):
        schedule.cycle(clock=False)
    return schedule


class ArraySchedule:
    """Timed levels of the array core's control inputs, as mk_ctrl sets them through a power-up with no clock.

    A level is a number or a deck expression (of mode0, mode1 and code), in units of the deck's parameter level."""

    def __init__(self):
        self.events = []
        self.marks = {}

    def set(self, time_ns, **pins):
        self.events += [(time_ns, pin, level) for pin, level in pins.items()]

    def sources(self, edge_ns=0.1):
        lines = []
        for pin in ARRAY_PINS:
            points, level = ["0 0"], 0
            changes = sorted((event for event in self.events if event[1] == pin), key=lambda event: event[0])
            for time, _, new in changes:
                if new != level:
                    points += [f"{time:.3f}n {{{level}*level}}", f"{time + edge_ns:.3f}n {{{new}*level}}"]
                    level = new
            lines.append(f"v{pin} {pin}_a 0 pwl({' '.join(points)})")
        return "\n".join(lines) + "\n"


def inverse(level):
    return 1 - level if isinstance(level, int) else f"(1-{level})"


def skew_levels(mode, code):
    """Skew lines, string enable and code bits. A mode or code of None is left to the deck's parameters mode0,
    mode1 and code."""
    if mode is None:
        mode0, mode1, reference = "mode0", "mode1", "max(mode0,mode1)"
    else:
        mode0, mode1, reference = MODES[mode] & 1, MODES[mode] >> 1, int(mode != "plain")
    levels = {"bl_z": inverse(mode1), "bl_s": mode1, "blb_z": inverse(mode0), "blb_s": mode0, "ref_en": reference}
    for bit in range(4):
        levels[f"skew{bit}"] = (code >> bit & 1 if code is not None
                                else f"(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))")
    return levels


def array(mode=None, code=None, ramp_cycles=CROSSING_CYCLES, discharge=1):
    """Discharge, preset, release and ramp of the array core. Precharge is on until the preset sets the hold
    state; the skew lines follow it break-before-make, and the wordlines open only after them. The hold state,
    the skew lines and REF_EN stay through the ramp, which lasts ramp_cycles; the default ends the run just after
    VDDA passes 0.3 V at the slowest corner. A run starts discharged, so one discharge cycle is enough."""
    schedule = ArraySchedule()
    levels = skew_levels(mode, code)
    lines = {pin: levels.pop(pin) for pin in ("bl_z", "bl_s", "blb_z", "blb_s")}
    preset = discharge * PERIOD_NS
    schedule.set(preset, hold=1, pre_n=1, **levels)
    schedule.set(preset + BREAK_NS, **lines)
    schedule.set(preset + 2 * BREAK_NS, preset_g=1)
    release = preset + PRESET * PERIOD_NS
    schedule.set(release, preset_g=0)
    ramp = release + RELEASE * PERIOD_NS
    schedule.set(ramp, pwr_en=1)
    schedule.marks = {"preset_ns": preset, "release_ns": release, "ramp_ns": ramp,
                      "stop_ns": ramp + ramp_cycles * PERIOD_NS}
    return schedule


def main(argv):
    root = Path(__file__).resolve().parent.parent
    code = datasheet_code(root)
    for name, make in (("macro", macro), ("leakage", leakage)):
        schedule = make(code)
        out = Path(argv[1]) / name
        out.mkdir(parents=True, exist_ok=True)
        info = dict(schedule.events, period_ns=PERIOD_NS, entries=len(schedule.cycles), code=code,
                    patterns=[pattern(row) for row in range(16)],
                    stop_ns=(schedule.bound_cycles() + 1) * PERIOD_NS)
        (out / "player_table.svh").write_text(schedule.player_table(name))
        (out / "bound.inc").write_text(f"* longest run of the {name} bench, written by benches/stimulus.py\n"
                                       f".param stop_ns={info['stop_ns']:g}\n")
        (out / "schedule.json").write_text(json.dumps(info, indent=1) + "\n")
        print(f"{name}: {len(schedule.cycles)} entries, at most {info['stop_ns']:.0f} ns, skew code {code}")

    # mode and code from the deck's parameters mode0, mode1 and code
    for name, cycles in (("release", CROSSING_CYCLES), ("powerup", RESOLVED_CYCLES)):
        schedule = array(ramp_cycles=cycles)
        out = Path(argv[1]) / name
        out.mkdir(parents=True, exist_ok=True)
        marks = " ".join(f"{mark}={value:g}" for mark, value in schedule.marks.items())
        (out / "stimulus.inc").write_text(f"* input sources of the {name} bench, written by benches/stimulus.py\n"
                                          + schedule.sources() + f".param {marks}\n")
        info = dict(schedule.marks, period_ns=PERIOD_NS, code=code)
        (out / "schedule.json").write_text(json.dumps(info, indent=1) + "\n")
        print(f"{name}: {schedule.marks['stop_ns']:.0f} ns, mode and code from the deck")

if __name__ == "__main__":
    main(sys.argv)
