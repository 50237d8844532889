"""The pin player of the macro and leakage benches, run alone in Icarus against a VDDA_OK edge of its own."""

import shutil
import subprocess
from pathlib import Path

import pytest

from benches import stimulus
from modest_key import readout

ROOT = Path(__file__).resolve().parent.parent

WRAPPER = """`timescale 1ns / 1ps
module wrapper #(parameter int RISE = 0);
    logic tick = 1'b1, vdda_ok = 1'b0;
    wire done;
    wire [31:0] pins;
    player dut (.tick, .vdda_ok, .done, .pins);
    initial #10 forever begin
        tick = 1'b0;
        #10 tick = 1'b1;
        #10;
    end
    initial if (RISE > 0) #(RISE) vdda_ok = 1'b1;
    initial begin
        wait (done);
        $display("done at %0.1f clock %b ce %b", $realtime, pins[31], pins[30]);
        $finish;
    end
endmodule
"""


def play(tmp_path, rise_ns):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    schedule = stimulus.leakage(2)
    (tmp_path / "player_table.svh").write_text(schedule.player_table("leakage"))
    (tmp_path / "wrapper.sv").write_text(WRAPPER)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "player"), "-s", "wrapper", f"-Pwrapper.RISE={rise_ns}",
                    "-I", str(tmp_path), str(ROOT / "benches/player.sv"), str(tmp_path / "wrapper.sv")], check=True)
    log = subprocess.run(["vvp", "-n", str(tmp_path / "player")], capture_output=True, text=True, check=True).stdout
    plan = {"entries": len(schedule.cycles), "writes": [], "readback": [], **schedule.events}
    return readout.played(plan, log), log


def test_ramp_held_until_vdda_ok(tmp_path):
    # the ramp starts at the falling edge of cycle 1 (30 ns); VDDA_OK at 95 ns is seen at that of cycle 5 (110 ns)
    schedule, log = play(tmp_path, 95)
    (powerup,) = schedule["powerups"]
    assert powerup["ramp"] == 1
    assert powerup["addresses"] == [0, 1, 2, 3, 4, 5, 6]
    assert schedule["cycles"] == 1 + 7 + 1 + stimulus.IDLE
    assert f"done at {(schedule['cycles'] + 0.5) * 20:.1f} clock 0 ce 0" in log


def test_ramp_ends_at_its_limit_without_vdda_ok(tmp_path):
    schedule, _ = play(tmp_path, 0)
    (powerup,) = schedule["powerups"]
    assert len(powerup["addresses"]) == stimulus.RAMP_CYCLES + 1 + stimulus.READS
