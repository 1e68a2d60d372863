#!/usr/bin/env python3
"""Turn Yosys's JSON netlist of sar_ctrl (synth/sar_ctrl.ys) into the SPICE subcircuit `sar_logic`.

usage: python3 synth/gates2spice.py build/synth/sar_ctrl.json build/synth/sar_logic.spice

The subcircuit has the ports of the co-simulation view (circuits/sar_logic_cosim.spice), in the same
order, so the converter's top level takes either view. Each cell becomes
`X.. <pins in the kit's SPICE pin order> sky130_fd_sc_hd__<cell>`, the order read from the kit's
SPICE library under $PDK_ROOT; VGND and VNB go to VSS, VPWR and VPB to VDD, constants to VDD/VSS.
Each output leaves through the same kit buffer as in the co-simulation view (buf_2 for TRK, TOP, EN
and DP, buf_1 for WAKE, DOUT, DONE and CMPO), so both views drive the analog with the same edges.
"""
import json
import os
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
TIE = "sky130_fd_sc_hd__conb_1"  # one for each constant (hilomap -singleton): the other output is open

# (RTL port, width, SPICE name stem): the subcircuit's port order, MSB first for the buses.
INPUTS = [("clk", 1, "CLK"), ("rst_n", 1, "RST_N"), ("pd", 1, "PD"), ("test", 1, "TEST"),
          ("cmp", 1, "CMP"), ("tcode", 10, "TCODE")]
OUTPUTS = [("trk", 1, "TRK", "buf_2"), ("top", 1, "TOP", "buf_2"), ("en", 1, "EN", "buf_2"),
           ("wake", 1, "WAKE", "buf_1"), ("dp", 10, "DP", "buf_2"), ("dout", 10, "DOUT", "buf_1"),
           ("done", 1, "DONE", "buf_1"), ("cmpo", 1, "CMPO", "buf_1")]
# the ports that carry the estimated wires between the converter's blocks (schavo_wires), in its order
WIRED = ["CLK", "TRK", "TOP", "EN"] + [f"DP{i}" for i in reversed(range(10))] + ["WAKE"]


def spice_names(stem, width):
    """SPICE names of a port's bits, index 0 = LSB."""
    return [stem] if width == 1 else [f"{stem}{i}" for i in range(width)]


def kit_pin_orders(path):
    """Pin order of every sky130_fd_sc_hd cell in the kit's SPICE library."""
    orders = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)", line, re.IGNORECASE)
            if m:
                orders[m.group(1)] = m.group(2).split()
    return orders


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    json_path, out_path = argv[1], argv[2]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isfile(os.path.join(pdk, KIT_SPICE)):
        sys.exit("gates2spice: PDK_ROOT does not hold " + KIT_SPICE)
    orders = kit_pin_orders(os.path.join(pdk, KIT_SPICE))

    with open(json_path) as f:
        design = json.load(f)
    mod = design["modules"]["sar_ctrl"]
    ports = mod["ports"]

    net = {}  # Yosys bit number -> SPICE net

    def name_of(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if bit in ("x", "z"):
            sys.exit(f"gates2spice: undriven or unknown constant '{bit}' in the netlist")
        return net.setdefault(bit, f"n{bit}")

    for rtl, width, stem in INPUTS:
        bits = ports[rtl]["bits"]
        assert ports[rtl]["direction"] == "input" and len(bits) == width, rtl
        for bit, name in zip(bits, spice_names(stem, width)):
            net[bit] = name
    # Outputs: the logic drives an internal net (the port's name in lower case with a suffix),
    # and the port is that net through a kit buffer.
    buffers = []
    for rtl, width, stem, buf in OUTPUTS:
        bits = ports[rtl]["bits"]
        assert ports[rtl]["direction"] == "output" and len(bits) == width, rtl
        for bit, name in zip(bits, spice_names(stem, width)):
            inner = name_of(bit) if isinstance(bit, str) else net.setdefault(bit, name.lower() + "_i")
            buffers.append((name, inner, buf))

    lines = []
    ties = 0
    for cname, cell in sorted(mod["cells"].items(), key=lambda kv: kv[0]):
        ctype = cell["type"]
        if ctype not in orders:
            sys.exit(f"gates2spice: cell {ctype} is not in the kit's SPICE library")
        pins = []
        for pin in orders[ctype]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                assert len(bits) == 1, (cname, pin)
                pins.append(name_of(bits[0]))
            elif ctype == TIE:
                pins.append(f"nc_tie{ties}_{pin}")
            else:
                sys.exit(f"gates2spice: pin {pin} of {cname} ({ctype}) is not connected")
        ties += ctype == TIE
        lines.append((ctype, pins))

    port_list = [n for _, w, s in INPUTS for n in reversed(spice_names(s, w))]
    port_list += [n for _, w, s, _ in OUTPUTS for n in reversed(spice_names(s, w))]
    port_list += ["VDD", "VSS"]

    out = []
    out.append("* sar_logic: the SAR logic as the kit's sky130_fd_sc_hd standard cells.")
    out.append("* GENERATED by synth/gates2spice.py from rtl/sar_ctrl.sv (synthesised by synth/sar_ctrl.ys);")
    out.append("* do not edit by hand. Ports as circuits/sar_logic_cosim.spice.")
    out.append(f"* {len(lines)} cells of logic and flops, {len(buffers)} output buffers.")
    out.append("")
    text = ".subckt sar_logic " + " ".join(port_list)
    out.append(wrap(text))
    counts = {}
    for ctype, pins in lines:
        short = ctype.replace("sky130_fd_sc_hd__", "")
        counts[short] = counts.get(short, 0) + 1
        out.append(wrap(f"X{short}_{counts[short]} " + " ".join(pins) + " " + ctype))
    out.append("* Output buffers: the same kit cells as behind the co-simulation view's bridges.")
    for name, inner, buf in buffers:
        ctype = "sky130_fd_sc_hd__" + buf
        pins = [SUPPLY.get(p, {"A": inner, "X": name}.get(p)) for p in orders[ctype]]
        assert None not in pins, (ctype, orders[ctype])
        out.append(f"XOB{name} " + " ".join(pins) + " " + ctype)
    out.append("* The estimated wires between the converter's blocks (circuits/wireloads.spice, which the bench includes).")
    wired = WIRED + ["VSS"]
    assert all(p in port_list for p in WIRED)
    out.append(wrap("XWL " + " ".join(wired) + " schavo_wires"))
    out.append(".ends sar_logic")
    with open(out_path, "w") as f:
        f.write("\n".join(out) + "\n")


def wrap(text, width=100):
    """Split a long SPICE line into continuation lines."""
    words, lines, cur = text.split(), [], ""
    for w in words:
        if cur and len(cur) + 1 + len(w) > width:
            lines.append(cur)
            cur = "+ " + w
        else:
            cur = f"{cur} {w}" if cur else w
    lines.append(cur)
    return "\n".join(lines)


if __name__ == "__main__":
    main(sys.argv)
