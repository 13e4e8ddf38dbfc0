import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"
LIBRARY = PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"

# A negedge enable register and the clock gate behind a port buffer, as in sar_control
NETLIST = """module sar_control (clk, d, q, comp_clk);
  input clk;
  input d;
  output q;
  output comp_clk;
  wire clk_n, evaluate, gated, one;
  sg13g2_tiehi tie (.L_HI(one));
  sg13g2_inv_1 clock_inverter (.A(clk), .Y(clk_n));
  sg13g2_dfrbpq_1 evaluate_reg (.CLK(ENABLE_CLOCK), .D(d), .RESET_B(one), .Q(evaluate));
  sg13g2_dfrbpq_1 data_reg (.CLK(clk), .D(d), .RESET_B(one), .Q(q));
  GATE gate (.A(clk), .B(evaluate), .X(gated));
  sg13g2_buf_1 port_buffer (.A(gated), .X(comp_clk));
endmodule
"""

CONSTRAINTS = """set clk_period 1562.5
set clk_jitter 1.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay -clock clk 0 [get_ports d]
set_output_delay -clock clk 0 [get_ports q]
"""

PARASITICS = """*SPEF "IEEE 1481-1998"
*DESIGN "sar_control"
*DATE "0"
*VENDOR "0"
*PROGRAM "0"
*VERSION "0"
*DESIGN_FLOW "0"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET gated 0.005
*CONN
*I gate:X O
*I port_buffer:A I
*END
"""


def time_gate(folder, enable_clock="clk_n", gate="sg13g2_and2_1"):
    netlist = NETLIST.replace("ENABLE_CLOCK", enable_clock).replace("GATE", gate)
    (folder / "gate.v").write_text(netlist)
    (folder / "gate.sdc").write_text(CONSTRAINTS)
    (folder / "gate.spef").write_text(PARASITICS)
    (folder / "make_db.tcl").write_text(
        f"read_lef {PLATFORM}/lef/sg13g2_tech.lef\n"
        f"read_lef {PLATFORM}/lef/sg13g2_stdcell.lef\n"
        f"read_liberty {LIBRARY}\n"
        "read_verilog gate.v\nlink_design sar_control\nwrite_db gate.odb\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "make_db.tcl"], cwd=folder,
                   check=True, capture_output=True, timeout=120)
    environment = dict(os.environ, TIMING_CORNER="slow", TIMING_LIB=str(LIBRARY),
                       TIMING_ODB=str(folder / "gate.odb"), TIMING_SPEF=str(folder / "gate.spef"),
                       TIMING_SDC=str(folder / "gate.sdc"), TIMING_REPORTS=str(folder))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    report = (folder / "timing_slow.rpt").read_text() if (folder / "timing_slow.rpt").exists() else ""
    gate_slacks = re.search(r"setup slack (\S+) ns, hold slack (\S+) ns", report)
    return result, {name: float(value) for name, value in figures.items()}, gate_slacks


def test_enable_from_the_falling_edge_meets_the_gate(tmp_path):
    result, figures, gate_slacks = time_gate(tmp_path)
    assert result.returncode == 0, result.stderr
    setup, hold = (float(value) for value in gate_slacks.groups())
    # Half a period less the jitter and the enable's own delay
    assert 779.0 < setup < 780.25
    # Clock to Q behind the inverter, against the clock at the gate
    assert 0.1 < hold < 1.0
    assert figures["hold_slack_slow_ns"] <= hold
    assert figures["setup_slack_slow_ns"] <= setup


def test_enable_from_the_rising_edge_fails_hold(tmp_path):
    result, figures, gate_slacks = time_gate(tmp_path, enable_clock="clk")
    assert result.returncode == 0, result.stderr
    assert figures["hold_slack_slow_ns"] < -700
    assert figures["hold_slack_slow_ns"] == pytest.approx(float(gate_slacks.group(2)), abs=1e-3)


def test_unknown_gate_fails(tmp_path):
    result, figures, _ = time_gate(tmp_path, gate="sg13g2_or2_1")
    assert result.returncode != 0
    assert "not an AND gate" in result.stdout + result.stderr
    assert not figures
