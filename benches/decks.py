"""Writes the repeated netlists: the 512-cell margin decks, the header bench's array, the cell-node saves of the
macro-level benches and the rppd string of the skew reference.

Usage: python3 -m benches.decks [ROOT]   (default: the project's root)
Every file it writes says so in its first comment line; tests/test_decks.py checks that the committed copies match.
"""

import sys
from pathlib import Path

from modest_key import readout

CELLS = 512
ROWS = COLUMNS = 16
UNITS = 256
TAPS = 16
# rppd length of the zero string's tail: 94.6 kohm, the 240 units of 394 ohm above the last tap (typical corner)
TAIL_UM = 186
MARK = "* written by benches/decks.py; edit the generator, not this file"


def saves(names, command="save", per_line=32):
    return [f"{command} " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line)]


def margin_deck(title, comment, left_bit, data):
    """A DC sweep of CELLS broken-loop cells; each half draws its own mismatch."""
    lines = [title, MARK, "", ".include circuits/mk_bitcell.sp", "", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vin in 0 0",
             ""] + comment
    for cell in range(CELLS):
        lines += [f"xleft{cell} q{cell} in {left_bit} vdd vdd vss mk_bitcell_half",
                  f"xright{cell} qb{cell} in vdd vdd vdd vss mk_bitcell_half"]
    nodes = [node for cell in range(CELLS) for node in (f"q{cell}", f"qb{cell}")]
    lines += ["", ".dc vin 0 {vdd} {vdd/270}", "", ".control"] + saves(nodes)
    lines += ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} all", "shell python3 $ROOT/benches/cpu_seconds.py", ".endc", "", ".end"]
    return lines


def rsnm():
    return margin_deck("modest-key read noise margin of 512 cells, loop broken at both halves",
                       ["* cell k is the pair q<k>, qb<k>, and each half draws its own mismatch"], "vdd", "rsnm.dat")


def write_margin():
    comment = ["* write noise margin: q is written to 0 with bl at vss and blb at vdd, and the margin is",
               "* the smallest square between the two curves where q is above qb (negative if 1 still holds)",
               "* a closed-loop bitline sweep is not used: a step that fails to converge restarts the operating",
               "* point, which flips cells that still hold 1"]
    return margin_deck("modest-key write margin of 512 cells, loop broken at both halves", comment, "vss",
                       "write_margin.dat")


def header_array():
    """The header bench's load: 256 cells on one bitline pair, row 0 on wl0 and the rest closed."""
    lines = [MARK, "* array, with the supply grid that mk_array adds to the header's own wire", "cgrid vdda 0 300f",
             "* the vdda wiring of the 16 drawn columns, 31.7 ff each in the column's extraction", "cwire vdda 0 507f"]
    for row in range(ROWS):
        wordline = "wl0" if row == 0 else "0"
        lines += [f"xcell{row}_{column} bl blb {wordline} vdda 0 mk_bitcell" for column in range(COLUMNS)]
    lines += ["", "* identical cells would sit at their metastable point through the whole ramp, which no real cell does.",
              "* a 3 mv start offset of alternating sign stands in for mismatch."]
    for row in range(ROWS):
        lines += [f".ic v(xcell{row}_{column}.{'q' if column % 2 == 0 else 'qb'})=3m" for column in range(COLUMNS)]
    return lines


def cell_nodes(top):
    lines = [MARK, "* both nodes of every cell"]
    for column in range(COLUMNS):
        nodes = [readout.node(column, row, side, top) for row in range(ROWS) for side in ("q", "qb")]
        lines += saves(nodes, ".save", per_line=len(nodes))
    return lines


def skew_ref():
    lines = [MARK, ".subckt mk_skew_ref ref_en skew0 skew1 skew2 skew3 vsk vz vdd vss", "",
             "* enable",
             "* minimum inverter, it drives only the enable and pull-down gates, 64.4 uA up and 82.2 uA down (id_tt)",
             "xenp en_b ref_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
             "xenn en_b ref_en vss vss sg13_lv_nmos w=0.15u l=0.13u",
             "* wide, so its on-resistance costs under 0.15 lsb of gain at code 15",
             "* 823.7 uA at full drive (id_extra_tt, 498.7 at ss) against the string's 12 uA",
             "xtop top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u",
             "* takes 0.5 pf of vsk to vss in a few ns while the string is off, 116.9 uA (id_tt, 65.2 at ss)",
             "xvskoff vsk en_b vss vss sg13_lv_nmos w=0.3u l=0.13u", "",
             "* rppd string, unit 1 at vss",
             "* identical minimum units keep every tap an exact fraction of the string, whatever the sheet and head resistance",
             "* no table applies to rppd"]
    for unit in range(1, UNITS + 1):
        low = "vss" if unit == 1 else f"t{unit - 1}"
        high = "top" if unit == UNITS else f"t{unit}"
        lines.append(f"xr{unit} {low} {high} vss rppd w=0.5e-6 l=0.5e-6")
    lines += ["", "* zero string, with both ends at vss and no current",
              "* vz takes the same tap as vsk, so both see the same source resistance at every code. the closing",
              "* wordlines pull equal charge from both bitlines of a column, and the dips it makes stay common-mode.",
              "* above the last tap one long resistor stands for the other units, since only its value matters here",
              "* no table applies to rppd"]
    for unit in range(1, TAPS + 1):
        low = "vss" if unit == 1 else f"z{unit - 1}"
        lines.append(f"xz{unit} {low} z{unit} vss rppd w=0.5e-6 l=0.5e-6")
    lines.append(f"xztail z{TAPS} vss vss rppd w=0.5e-6 l={TAIL_UM}e-6")
    lines += ["", "* tap switches, code c puts tap c+1 on vsk",
              "* no dc current flows through a tap switch, so its size only sets the settling into 0.5 pf (about 4 ns time constant at code 15)",
              "* 191.4 uA at full drive (id_extra_tt, 107.8 at ss)"]
    lines += [f"xtap{code} vsk sel{code} t{code + 1} vss sg13_lv_nmos w=0.5u l=0.13u" for code in range(TAPS)]
    lines += ["* twins on the zero string, the same 191.4 uA (id_extra_tt)"]
    lines += [f"xztap{code} vz sel{code} z{code + 1} vss sg13_lv_nmos w=0.5u l=0.13u" for code in range(TAPS)]
    lines += ["* twin of the vsk pull-down, holds vz at vss while the string is off, 116.9 uA (id_tt)",
              "xvzoff vz en_b vss vss sg13_lv_nmos w=0.3u l=0.13u",
              "* estimated wire", "cvsk vsk vss 20f", "* estimated wire", "cvz vz vss 20f", "",
              "* static decode at minimum size, since a code has 40 ns to settle", "", "* code complements",
              "* 64.4 uA up and 82.2 uA down (id_tt)"]
    for bit in range(4):
        lines += [f"xb{bit}p skew{bit}_b skew{bit} vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
                  f"xb{bit}n skew{bit}_b skew{bit} vss vss sg13_lv_nmos w=0.15u l=0.13u"]

    def level(bit, value):
        return f"skew{bit}" if value else f"skew{bit}_b"

    lines += ["", "* low predecode, gated by ref_en so that every tap switch opens while the string is off",
              "* nand3 stacks at 3x the inverter width, 60.7 uA down the stack (id_stack_tt, 33.0 at ss) against the",
              "* inverter's 82.2 uA, and 64.4 uA up for each pmos (id_tt)"]
    for low in range(4):
        inputs = [("a", "ref_en"), ("b", level(1, low >> 1)), ("c", level(0, low & 1))]
        lines += [f"xl{name}{low}p low{low}_b {gate} vdd vdd sg13_lv_pmos w=0.3u l=0.13u" for name, gate in inputs]
        lines += [f"xla{low}n low{low}_b ref_en low{low}_x vss sg13_lv_nmos w=0.45u l=0.13u",
                  f"xlb{low}n low{low}_x {inputs[1][1]} low{low}_y vss sg13_lv_nmos w=0.45u l=0.13u",
                  f"xlc{low}n low{low}_y {inputs[2][1]} vss vss sg13_lv_nmos w=0.45u l=0.13u",
                  f"xli{low}p low{low} low{low}_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
                  f"xli{low}n low{low} low{low}_b vss vss sg13_lv_nmos w=0.15u l=0.13u"]
    lines += ["", "* high predecode", "* nand2 stacks at 2x the inverter width, 60.9 uA down the stack (id_stack_tt, 32.8 at ss) against the",
              "* inverter's 82.2 uA, and 64.4 uA up for each pmos (id_tt)"]
    for high in range(4):
        first, second = level(3, high >> 1), level(2, high & 1)
        lines += [f"xha{high}p high{high}_b {first} vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
                  f"xhb{high}p high{high}_b {second} vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
                  f"xha{high}n high{high}_b {first} high{high}_x vss sg13_lv_nmos w=0.3u l=0.13u",
                  f"xhb{high}n high{high}_x {second} vss vss sg13_lv_nmos w=0.3u l=0.13u",
                  f"xhi{high}p high{high} high{high}_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
                  f"xhi{high}n high{high} high{high}_b vss vss sg13_lv_nmos w=0.15u l=0.13u"]
    lines += ["", "* tap selects", "* nand2 stacks at 2x the inverter width, 60.9 uA down the stack (id_stack_tt, 32.8 at ss) against the",
              "* inverter's 82.2 uA, and 64.4 uA up for each pmos (id_tt)"]
    for code in range(TAPS):
        low, high = f"low{code % 4}", f"high{code // 4}"
        lines += [f"xsa{code}p sel{code}_b {low} vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
                  f"xsb{code}p sel{code}_b {high} vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
                  f"xsa{code}n sel{code}_b {low} sel{code}_x vss sg13_lv_nmos w=0.3u l=0.13u",
                  f"xsb{code}n sel{code}_x {high} vss vss sg13_lv_nmos w=0.3u l=0.13u",
                  f"xsi{code}p sel{code} sel{code}_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
                  f"xsi{code}n sel{code} sel{code}_b vss vss sg13_lv_nmos w=0.15u l=0.13u"]
    lines.append(".ends")
    return lines


DECKS = {
    "benches/rsnm.sp": rsnm,
    "benches/write_margin.sp": write_margin,
    "benches/header_array.inc": header_array,
    "benches/cell_nodes.inc": lambda: cell_nodes("xmacro.xarray"),
    "benches/array_nodes.inc": lambda: cell_nodes("xarray"),
    "circuits/mk_skew_ref.sp": skew_ref,
}


def render(name):
    return "\n".join(DECKS[name]()) + "\n"


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parent.parent
    for name in DECKS:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render(name))
        print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv)
