import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "nap_ctrl" / "base"
NETLIST = ROOT / "spice" / "nap_ctrl.spice"
PORTS = ["vdd", "vss", "en", "por_n", "clk_ls", "reg_en", "gclk", "ready"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class GeneratorError(RuntimeError):
    pass


def kit_netlist():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise GeneratorError("PDK_ROOT is unset")
    path = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise GeneratorError(f"missing {path}")
    return path


def kit_cells(path):
    """Pins, devices and internal nodes of every cell in the kit's SPICE library."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0, "nodes": set()}
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name]["devices"] += 1
            cells[name]["nodes"].update(word for word in words[1:5] if "=" not in word)
    for cell in cells.values():
        cell["nodes"] = sorted(cell["nodes"] - set(cell["pins"]))
    return cells


# ROUTED NETLIST
def identifier(text):
    """A Verilog identifier, escaped or plain, as a name that SPICE reads."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).lower()
    if not name:
        raise GeneratorError(f"empty identifier from {text!r}")
    return name


def instance_name(text):
    """An instance's name from Verilog or DEF, which escape it differently.

    A register keeps its RTL name without the suffix that synthesis adds ($_DFF_PN0_).
    """
    return identifier(text.strip().lstrip("\\").replace("\\", "").split("$")[0])


def read_verilog(path):
    """Ports and instances of the flat netlist that the flow writes."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.DOTALL)
    if not module or module.group(1) != "nap_ctrl":
        raise GeneratorError(f"no module nap_ctrl in {path}")
    ports = [identifier(port) for port in module.group(2).split(",")]
    instances, aliases = [], []
    for statement in module.group(3).split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"^(input|output|wire)\b", statement):
            continue
        assign = re.match(r"^assign (\S+) = (\S+)$", statement)
        if assign:
            aliases.append((identifier(assign.group(1)), identifier(assign.group(2))))
            continue
        instance = re.match(r"^(sky130_fd_sc_hd__\w+) (\\\S+|\w+) \((.*)\)$", statement)
        if not instance:
            raise GeneratorError(f"cannot read the statement {statement[:80]!r}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\(\s*(\\\S+ |[^()\s]*)\s*\)", instance.group(3)):
            if re.match(r"^\d+'[bh]", net):
                raise GeneratorError(f"constant {net} on {instance.group(2)}.{pin}; tie cells expected")
            if net:
                pins[pin] = identifier(net)
        instances.append({"cell": instance.group(1), "name": instance_name(instance.group(2)), "pins": pins})
    return ports, instances, aliases


def read_def_components(path):
    text = path.read_text()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise GeneratorError(f"no COMPONENTS in {path}")
    return [(instance_name(name), cell)
            for name, cell in re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), re.MULTILINE)]


def subcircuit(verilog, def_path, cells):
    ports, instances, aliases = read_verilog(verilog)
    if sorted(ports) != sorted(PORTS[2:]):
        raise GeneratorError(f"ports {ports} differ from {PORTS[2:]}")

    # assign statements join two nets, kept under the port's name
    rename = {}
    for left, right in aliases:
        keep, drop = (left, right) if left in ports else (right, left)
        rename[drop] = keep

    # cells that the Verilog leaves out must hold no devices
    kept = {instance["name"] for instance in instances}
    left_out = {}
    for name, cell in read_def_components(def_path):
        if name in kept:
            continue
        if cell not in cells:
            raise GeneratorError(f"{name} is a {cell}, which the kit's SPICE does not hold")
        if cells[cell]["devices"]:
            raise GeneratorError(f"{name} ({cell}) holds devices but is missing from the routed Verilog")
        left_out[cell] = left_out.get(cell, 0) + 1

    lines, names = [], set()
    for instance in sorted(instances, key=lambda item: item["name"]):
        cell = cells.get(instance["cell"])
        if cell is None:
            raise GeneratorError(f"{instance['cell']} is not in the kit's SPICE")
        if not cell["devices"]:
            continue
        name = "x" + instance["name"]
        if name in names:
            raise GeneratorError(f"two instances map to {name}")
        names.add(name)
        nodes = []
        for pin in cell["pins"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in instance["pins"]:
                net = instance["pins"][pin]
                nodes.append(rename.get(net, net))
            else:
                nodes.append(f"{name}_{pin.lower()}_open")
        lines.append(f"{name} {' '.join(nodes)} {instance['cell']}")

    counts = ", ".join(f"{count} {cell.split('__')[1]}" for cell, count in sorted(left_out.items()))
    header = ["* generated by spice/make_nap_ctrl.py from the stock flow's routed netlist (6_final.v); do not edit",
              "* cells from the kit's sky130_fd_sc_hd.spice; vdd on VPWR and VPB, vss on VGND and VNB",
              f"* {len(lines)} kit cells; left out, because they hold no devices: {counts or 'none'}",
              f".subckt nap_ctrl {' '.join(PORTS)}"]
    return "\n".join(header + lines + [".ends nap_ctrl", ""])


def main():
    parser = argparse.ArgumentParser(description="nap_ctrl's SPICE view from the routed netlist")
    parser.add_argument("--results", type=Path, default=FLOW_RESULTS, help="the flow's results folder")
    parser.add_argument("--check", action="store_true", help="compare with the committed file, write nothing")
    args = parser.parse_args()

    try:
        cells = kit_cells(kit_netlist())
        text = subcircuit(args.results / "6_final.v", args.results / "6_final.def", cells)
        if args.check:
            if not NETLIST.is_file() or NETLIST.read_text() != text:
                raise GeneratorError(f"{NETLIST.relative_to(ROOT)} differs from the routed netlist; "
                                     "rerun spice/make_nap_ctrl.py")
            print("spice/nap_ctrl.spice matches the routed netlist")
            return
        NETLIST.write_text(text)
        print(f"wrote {NETLIST.relative_to(ROOT)}")
    except GeneratorError as error:
        print(f"make_nap_ctrl: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
