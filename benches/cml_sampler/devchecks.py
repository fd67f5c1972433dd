#!/usr/bin/env python3
"""Device-limit lines of the cml_sampler stress deck, generated from the cell's netlist.

    devchecks.py CELL_FILE INSTANCE PORTNODE...

Reads the subcircuit cml_sampler (and the subcircuits it instantiates) from CELL_FILE,
flattens it as the instance INSTANCE (e.g. xs) whose ports connect to the top-level nodes
PORTNODE... (in port order; "0" for ground), and prints ngspice control lines that, after
an analysis, compute for every device the largest value over the analysis of:
  npn13G2:     VBC = v(b) - v(c) and VCE = v(c) - v(e)
  sg13_lv MOS: |Vgs|, |Vgd|, |Vds|, and |Vdb|, |Vsb| (bulk as connected)
and keep the worst of each class with the device's name in the variables
  wbc/wbcdev, wce/wcedev, wmos/wmosdev (|Vgs|,|Vgd|,|Vds|), wjb/wjbdev (|Vdb|,|Vsb|).
The lines expect the variable `case` to be set; they end with one line
  STRESS <case> vbc <v> <dev> vce <v> <dev> mos <v> <dev> bulk <v> <dev> devices <n>
Exits non-zero, with a message, when the file has no such subcircuit, an instance's
subcircuit is missing, a device has too few nodes, or the port count differs.
"""
import re
import sys

NPN = {"npn13g2"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}


class NetlistError(Exception):
    pass


def read_subckts(text):
    """{name: (ports, [element token lists])} with continuation lines joined."""
    lines, subckts, current = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [t for t in tokens[2:] if "=" not in t]
            current = tokens[1].lower()
            subckts[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            subckts[current][1].append(tokens)
    return subckts


def flatten(subckts, name, prefix, portmap, devices):
    if name not in subckts:
        raise NetlistError(f"no subcircuit {name}")
    ports, elements = subckts[name]
    if len(ports) != len(portmap):
        raise NetlistError(f"{name} has {len(ports)} ports, {len(portmap)} given")
    local = dict(zip(ports, portmap))

    def node(n):
        n = n.lower()
        if n in local:
            return local[n]
        return "0" if n == "0" else f"{prefix}.{n}"

    for tokens in elements:
        inst = tokens[0].lower()
        if not inst.startswith("x"):
            continue
        plain = [t for t in tokens[1:] if "=" not in t]
        if not plain:
            raise NetlistError(f"{inst}: no nodes")
        model = plain[-1].lower()
        nodes = [node(n) for n in plain[:-1]]
        path = f"{prefix}.{inst}"
        if model in NPN:
            if len(nodes) < 3:
                raise NetlistError(f"{path}: npn with {len(nodes)} nodes")
            devices.append(("npn", path, nodes))
        elif model in MOS:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: MOS with {len(nodes)} nodes")
            devices.append(("mos", path, nodes))
        elif model in PASSIVE:
            continue
        else:
            flatten(subckts, model, path, nodes, devices)


def v(n):
    return "0" if n == "0" else f"v({n})"


def diff(a, b):
    if a == b:
        return None
    if b == "0":
        return v(a)
    if a == "0":
        return f"(-{v(b)})"
    return f"({v(a)} - {v(b)})"


def emit(devices):
    out = ["let wbc = -10", "let wce = -10", "let wmos = 0", "let wjb = 0",
           "set wbcdev = none", "set wcedev = none", "set wmosdev = none", "set wjbdev = none"]
    for kind, path, nodes in devices:
        if kind == "npn":
            c, b, e = nodes[:3]
            for var, expr in (("wbc", diff(b, c)), ("wce", diff(c, e))):
                if expr is None:
                    out.append(f"let x = 0")
                else:
                    out.append(f"let x = vecmax({expr})")
                out += [f"if x > {var}", f"  let {var} = x", f"  set {var}dev = {path}", "end"]
        else:
            d, g, s, b = nodes
            for var, pairs in (("wmos", ((g, s), (g, d), (d, s))), ("wjb", ((d, b), (s, b)))):
                for p, q in pairs:
                    expr = diff(p, q)
                    if expr is None:
                        continue
                    out += [f"let x = vecmax(abs({expr}))", f"if x > {var}",
                            f"  let {var} = x", f"  set {var}dev = {path}", "end"]
    out.append('echo "STRESS $case vbc $&wbc $wbcdev vce $&wce $wcedev '
               'mos $&wmos $wmosdev bulk $&wjb $wjbdev devices '
               f'{len(devices)}"')
    return out


def main(argv):
    if len(argv) < 4:
        print("usage: devchecks.py CELL_FILE INSTANCE PORTNODE...", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            subckts = read_subckts(f.read())
        devices = []
        flatten(subckts, "cml_sampler", argv[2].lower(), [p.lower() for p in argv[3:]], devices)
        if not devices:
            raise NetlistError("no device found")
    except (OSError, NetlistError) as e:
        print(f"devchecks: {e}", file=sys.stderr)
        return 1
    print("\n".join(emit(devices)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
