import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = "pohx6_ctrl"
SUPPLIES = ["VDD", "VSS"]
PORTS = SUPPLIES + ["clk", "rst", "en", "gates_low", "drv_en", "bias_en"]
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
# Yosys register types with an asynchronous set. The kit's flops only reset, so synthesis stores these inverted.
SET_TYPES = re.compile(r"_(DFF|DFFE)_P[NP]1")


class NetlistError(Exception):
    pass


def cell_ports(spice):
    """{cell: its signal ports in the kit's order}; every subcircuit must end with VDD VSS."""
    cells = {}
    for line in spice.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[-2:] != SUPPLIES:
                raise NetlistError(f"{words[1]} does not end with {' '.join(SUPPLIES)}")
            cells[words[1]] = words[2:-2]
    if not cells:
        raise NetlistError("no .subckt in the stdcell SPICE")
    return cells


def blackboxes(cells):
    """Empty Verilog modules with the kit's port order, supplies left for Yosys to add."""
    lines = []
    for name, ports in cells.items():
        declared = " ".join(f"inout {port};" for port in ports)
        lines.append(f"module {name}({', '.join(ports)}); {declared} endmodule")
    return "\n".join(lines) + "\n"


def instances(verilog):
    """[(cell, instance, {pin: net})] of the netlist's standard cells."""
    return [(cell, name.lstrip("\\"), {pin: net.strip().lstrip("\\") for pin, net in PIN.findall(body)})
            for cell, name, body in INSTANCE.findall(verilog)]


def reorder_ports(verilog):
    """The netlist with the block's port order, supplies first and declared as inputs."""
    header = re.search(rf"module\s+{TOP}\s*\(([^)]*)\)\s*;", verilog)
    if not header:
        raise NetlistError(f"no module {TOP}")
    found = sorted(port.strip() for port in header.group(1).split(","))
    if found != sorted(PORTS[2:]):
        raise NetlistError(f"ports {', '.join(found)}, expected {', '.join(PORTS[2:])}")
    supplies = "".join(f"\n  input {port};" for port in SUPPLIES)
    return verilog[:header.start()] + f"module {TOP} ({', '.join(PORTS)});{supplies}" + verilog[header.end():]


def register_nets(verilog):
    """{net: name} giving each flop's output its register's name; a flop storing the complement gets _b."""
    cells = instances(verilog)
    names = {}
    for cell, instance, pins in cells:
        if "CLK" not in pins or "$" not in instance:
            continue
        register, kind = instance.split("$", 1)
        net = pins.get("Q")
        if net is None:
            raise NetlistError(f"flop {instance} has no Q")
        if SET_TYPES.search(kind):
            loads = [c for c, _, p in cells if p.get("A") == net and c.startswith("sg13g2_inv_")]
            if not loads:
                raise NetlistError(f"{instance} has an asynchronous set but its output drives no inverter")
            register += "_b"
        if net != register and net not in PORTS:
            names[net] = register
    taken = set(names.values()) & {net for _, _, pins in cells for net in pins.values()}
    if taken:
        raise NetlistError(f"nets already named {', '.join(sorted(taken))}")
    return names


def write_spice(netlist, stdcell_spice, output):
    verilog = Path(netlist).read_text()
    cells = cell_ports(Path(stdcell_spice).read_text())
    renames = register_nets(verilog)
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / "cells.v").write_text(blackboxes(cells))
        (work / "netlist.v").write_text(reorder_ports(verilog))
        commands = [
            "read_verilog -noblackbox cells.v",
            "read_verilog netlist.v",
            f"hierarchy -top {TOP}",
            f"cd {TOP}",
            *[f"rename {old} {new}" for old, new in sorted(renames.items())],
            "cd ..",
            *[f"add -global_input {supply} 1" for supply in SUPPLIES],
            "setattr -mod -set blackbox 1 sg13g2_*",
            f"setattr -mod -unset top {TOP}",
            "write_spice out.spice",
        ]
        result = subprocess.run(["yosys", "-q", "-p", "; ".join(commands)], cwd=work,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise NetlistError(f"yosys failed:\n{result.stderr.strip()}")
        spice = name_flops((work / "out.spice").read_text())
    check(spice, cells)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(spice)


def name_flops(spice):
    """Each flop instance renamed after the register net on its Q, so that a deck can set its
    latches by .ic (xctrl.xen_sync.net5); Yosys numbers instances in an order that a new
    synthesis may change."""
    lines, names = [], set()
    for line in spice.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1].startswith("sg13g2_dfrbpq"):
            name = "X" + words[1]
            if name in names:
                raise NetlistError(f"two flops drive {words[1]}")
            names.add(name)
            line = " ".join([name, *words[1:]])
        lines.append(line)
    return "\n".join(lines) + "\n"


def check(spice, cells):
    subckt = [line.split() for line in spice.splitlines() if line.upper().startswith(".SUBCKT")]
    if subckt != [[".SUBCKT", TOP, *PORTS]]:
        raise NetlistError(f"subcircuit line {subckt}, expected {TOP} {' '.join(PORTS)}")
    for line in spice.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            cell = words[-1]
            if cell not in cells or len(words) != len(cells[cell]) + 4 or words[-3:-1] != SUPPLIES:
                raise NetlistError(f"instance line does not match the kit's {cell}: {line}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE subcircuit of the placed and routed controller")
    parser.add_argument("netlist", help="the flow's Verilog netlist")
    parser.add_argument("stdcell_spice", help="the kit's stdcell SPICE")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        write_spice(args.netlist, args.stdcell_spice, args.output)
    except (NetlistError, OSError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
