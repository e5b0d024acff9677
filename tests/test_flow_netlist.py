# ==============================================================================
# test_flow_netlist.py : routed Verilog to SPICE subcircuit
# ==============================================================================
import os
import pathlib
import re
import subprocess
import sys

import pytest

from tahlib.flow import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "ldo_ctrl" / "base" / "6_final.v"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nokit"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                   "sky130_fd_sc_hd.spice")


def kit_counts():
    """Devices and transistors of each kit cell, counted here without the converter's reader."""
    devices, transistors, cell = {}, {}, None
    for line in KIT.read_text().splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
            devices[cell] = transistors[cell] = 0
        elif words and words[0] == ".ends":
            cell = None
        elif cell and words and words[0].startswith("X"):
            devices[cell] += 1
            transistors[cell] += bool(re.search(r"sky130_fd_pr__\w*fet\w*", line))
    return devices, transistors


def subcircuit(text):
    """Ports and (instance, cell, nodes) lines of the written subcircuit."""
    joined = re.sub(r"\n\+ ", " ", text)
    lines = [line.split() for line in joined.splitlines() if line and not line.startswith("*")]
    head = next(words for words in lines if words[0] == ".subckt")
    cells = [(words[0], words[-1], words[1:-1]) for words in lines if words[0].startswith("X")]
    return head[2:], cells


# ------------------------------------------------------------------------------
# Hand-made cases
# ------------------------------------------------------------------------------
def test_good_case(tmp_path):
    written = netlist.write(CASES / "good.v", tmp_path / "good.spice")
    ports, cells = subcircuit((tmp_path / "good.spice").read_text())
    assert ports == ["clk", "rst_n", "cmp", "ctrl_0", "ctrl_1", "ctrl_2", "ctrl_3", "dir_n_0", "VIN", "VSS"]
    assert written.widths == {"clk": 1, "rst_n": 1, "cmp": 1, "ctrl": 4, "dir_n": 1}
    assert written.dropped == {"sky130_fd_sc_hd__fill_2": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    _, counts = kit_counts()
    assert written.transistors == sum(counts[cell] for _, cell, _ in cells) == 58
    nodes = {name: words for name, _, words in cells}

    # assigns join held to net1, constants go to the rails, the open output gets its own node
    assert nodes["Xq_0___DFF_PN0_"] == ["clk", "net1", "rst_n", "VSS", "VSS", "VIN", "VIN", "q_0_"]
    assert nodes["Xu1"][1] == "VIN" and nodes["Xu2"][1] == "VSS"
    assert nodes["Xclkload0"][-1] == "open_clkload0_Y"
    assert nodes["Xtie0"][-2:] == ["_0_", "open_tie0_LO"]
    text = (tmp_path / "good.spice").read_text()
    assert text.splitlines()[0].startswith("* ldo_ctrl : ") and "ctrl[0] written as node ctrl_0" in text
    assert f".include {KIT.resolve()}" in text and "Left out, since their subcircuits hold no devices" in text


# Each bad case is good.v with one change, written here.
BAD_CASES = {
    "unknown_cell": (" sky130_fd_sc_hd__or2_1 u2 (.A(\\q[0] ),", " sky130_fd_sc_hd__nocell_1 u2 (.A(\\q[0] ),"),
    "garbled": ("    .Y(ctrl[0]));", "    .Y(ctrl[0]) #);"),
    "unknown_pin": ("    .X(ctrl[3]));", "    .Z(ctrl[3]));"),
    "open_input": (" sky130_fd_sc_hd__or2_1 u2 (.A(\\q[0] ),", " sky130_fd_sc_hd__or2_1 u2 ("),
    "joined_ports": (" assign tie = 1'b1;", " assign tie = 1'b1;\n assign ctrl[3] = cmp;"),
}


def bad_case(folder, name):
    old, new = BAD_CASES[name]
    text = (CASES / "good.v").read_text()
    assert text.count(old) == 1
    path = folder / f"{name}.v"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("case, words", [
    ("unknown_cell", "u2 is of cell sky130_fd_sc_hd__nocell_1, which the cell library does not hold"),
    ("garbled", "garbled.v:29: cannot read '#);'"),
    ("unknown_pin", "u3 connects pin Z, which sky130_fd_sc_hd__buf_1 does not have"),
    ("open_input", "input A of u2 is left open"),
    ("joined_ports", "assigns join cmp, ctrl[3]"),
])
def test_bad_case_fails(tmp_path, case, words):
    with pytest.raises(netlist.NetlistError, match=re.escape(words)):
        netlist.write(bad_case(tmp_path, case), tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.write(CASES / "missing.v", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("old, new, words", [
    (".B(1'b0)", ".B(1'bx)", "constant 1'bx is not one bit of 0 or 1"),
    (".A(net1)", ".A(nowhere)", "nowhere is not declared"),
    (".A(net1)", ".A(ctrl)", "bus ctrl is connected whole to one bit"),
    (".A(net1)", ".A(ctrl[4])", "ctrl[4] is outside [3:0]"),
    (".A(net1)", ".A({net1})", "concatenations are not read"),
    (".A(cmp)", ".VPWR(cmp), .A(cmp)", "connects supply pin VPWR"),
    (" input rst_n;", " input rst_n;\n input spare;", "spare is declared input but is no port"),
    ("    .X(dir_n[0]));", "    .X(_0_));", "port dir_n_0 reaches no cell"),
    ("    .X(net1));", "    .X(_0_));", "net net1 reaches only gates"),
    ("endmodule", "endmodule\nmodule other ();\nendmodule", "only one module is read"),
])
def test_construct_not_understood_fails(tmp_path, old, new, words):
    text = (CASES / "good.v").read_text()
    assert old in text
    (tmp_path / "case.v").write_text(text.replace(old, new, 1))
    with pytest.raises(netlist.NetlistError, match=re.escape(words)):
        netlist.convert(tmp_path / "case.v")


def test_command_line(tmp_path):
    good = subprocess.run([sys.executable, "-m", "tahlib.flow.netlist", str(CASES / "good.v"),
                           str(tmp_path / "good.spice")], capture_output=True, text=True, cwd=ROOT)
    assert good.returncode == 0 and "9 cells, 58 transistors, 10 ports" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "tahlib.flow.netlist", str(bad_case(tmp_path, "unknown_cell")),
                          str(tmp_path / "bad.spice")], capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 1 and "nocell_1" in bad.stderr and not (tmp_path / "bad.spice").exists()


# ------------------------------------------------------------------------------
# Routed controller
# ------------------------------------------------------------------------------
def test_routed_controller(tmp_path):
    assert ROUTED.is_file(), f"{ROUTED} is missing; 'make ctrl' builds it"
    written = netlist.write(ROUTED, tmp_path / "ldo_ctrl.spice")
    verilog = ROUTED.read_text()
    params = (ROOT / "rtl" / "ldo_ctrl_params.vh").read_text()
    n = int(re.search(r"`define LDO_CTRL_N (\d+)", params)[1])
    d = int(re.search(r"`define LDO_CTRL_D (\d+)", params)[1])

    # every port in order, each reaching a cell
    ports, cells = subcircuit((tmp_path / "ldo_ctrl.spice").read_text())
    expected = ["clk", "rst_n", "cmp", *[f"ctrl_{k}" for k in range(n)], *[f"dir_n_{k}" for k in range(d)], "VIN", "VSS"]
    assert ports == expected
    reached = {node for _, _, nodes in cells for node in nodes}
    assert set(expected) <= reached

    # every cell of the Verilog once, transistors as the kit's subcircuits give them
    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", verilog, re.M)
    devices, counts = kit_counts()
    kept = [cell for cell in instances if devices[cell] > 0]
    assert sorted(cell for _, cell, _ in cells) == sorted(kept)
    assert written.transistors == sum(counts[cell] for cell in kept) > 1000


# ------------------------------------------------------------------------------
# Wire capacitance from the SPEF
# ------------------------------------------------------------------------------
def wire_lines(text):
    return {words[1]: float(words[3]) for words in (line.split() for line in text.splitlines())
            if words and words[0].startswith("Cwire_")}


def test_spef_totals_go_to_their_nodes(tmp_path):
    written = netlist.write(CASES / "good.v", tmp_path / "good.spice", spef=CASES / "good.spef")
    caps = wire_lines((tmp_path / "good.spice").read_text())

    # the escaped net q[0], the bus bit ctrl[1], a port, and held joined to net1 by an assign (1 + 0.5 fF)
    assert caps == pytest.approx({"q_0_": 2e-15, "ctrl_1": 0.3e-15, "clk": 4e-15, "net1": 1.5e-15}, rel=1e-6)
    assert written.wire_farads == pytest.approx(7.8e-15, rel=1e-6)
    assert all(line.split()[2] == "VSS" for line in (tmp_path / "good.spice").read_text().splitlines()
               if line.startswith("Cwire_"))


def test_spef_femtofarad_unit(tmp_path):
    text = (CASES / "good.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    (tmp_path / "ff.spef").write_text(text)
    assert netlist.read_spef(tmp_path / "ff.spef")["clk"] == pytest.approx(4e-18)


@pytest.mark.parametrize("change, message", [
    (("*C_UNIT 1 PF", ""), "C_UNIT"),
    (("*C_UNIT 1 PF", "*C_UNIT 1 KF"), "C_UNIT"),
    (("*D_NET *2 0.001", "*D_NET *2 0.0o1"), "not a number"),
    (("*D_NET *2 0.001", "*D_NET *2 -0.001"), "not a capacitance"),
    (("*D_NET *2 0.001", "*D_NET *9 0.001"), "not in the name map"),
    (("*D_NET *2 0.001", "*D_NET *2"), "cannot read"),
    (("*D_NET *2 0.001", "*D_NET *1 0.001"), "listed twice"),
    (("*4 ctrl[1]", "*4 ctrl 1"), "name map"),
])
def test_garbled_spef_fails(tmp_path, change, message):
    text = (CASES / "good.spef").read_text()
    assert change[0] in text
    (tmp_path / "bad.spef").write_text(text.replace(change[0], change[1]))
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_spef(tmp_path / "bad.spef")


@pytest.mark.parametrize("name", ["nosuch", "ctrl[9]", "q[0]", "ctrl", "sync\\[0\\]"])
def test_spef_net_not_in_the_netlist_fails(tmp_path, name):
    text = (CASES / "good.spef").read_text().replace("*D_NET clk 0.004", f"*D_NET {name} 0.004")
    (tmp_path / "bad.spef").write_text(text)
    with pytest.raises(netlist.NetlistError, match="is not a net"):
        netlist.write(CASES / "good.v", tmp_path / "bad.spice", spef=tmp_path / "bad.spef")


def test_missing_or_empty_spef_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read_spef(tmp_path / "none.spef")
    (tmp_path / "empty.spef").write_text("*C_UNIT 1 PF\n")
    with pytest.raises(netlist.NetlistError, match="no \\*D_NET"):
        netlist.read_spef(tmp_path / "empty.spef")


def test_routed_spef_against_its_own_sum(tmp_path):
    """The capacitors written equal the SPEF's D_NET totals, summed here by a plain line scan."""
    spef = ROUTED.with_suffix(".spef")
    total = sum(float(line.split()[2]) for line in spef.read_text().splitlines() if line.startswith("*D_NET"))
    written = netlist.write(ROUTED, tmp_path / "ctrl.spice", spef=spef)
    assert written.wire_farads == pytest.approx(total * 1e-12, rel=1e-9)
    assert sum(wire_lines((tmp_path / "ctrl.spice").read_text()).values()) == pytest.approx(total * 1e-12, rel=1e-5)
