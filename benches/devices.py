#!/usr/bin/env python3
"""Device voltages of the core and the detector"""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import tone  # noqa: E402
from measure.bench import (ac_s21_of_codes, emit, environment_value, project_root,  # noqa: E402
                           run_dir, run_ngspice, write_params)
from measure.errors import MeasureError  # noqa: E402

CELLS = {"lna_core": "xcore", "env_det": "xdet"}
TOP = "arbtunedlna"
DUT = "xdut"
TONE_DBM = -25.0
LOW_GAIN_DBM = -10.0
SWITCH_GATE = "lg"
SWITCH_VDS = 0.05
WINDOW = 30e-9
STOP = 45e-9
LIMIT = 1.95
SWING = 0.1
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PASSIVE = re.compile(r"^sky130_fd_pr__(cap_mim|res_)\w*$")
PAIRS = (("d", "s"), ("g", "s"), ("g", "d"))


def log(message):
    print(f"devices: {message}", file=sys.stderr, flush=True)


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and includes followed."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            lines += logical_lines(target, seen)
            continue
        lines.append(line)
    return lines


def subcircuits(lines):
    """Ports and element lines of every subcircuit, by lower-case name."""
    found, current = {}, None
    for line in lines:
        tokens = line.lower().split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = found.setdefault(tokens[1], {"ports": ports, "lines": []})
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(tokens)
    return found


def instance_nodes(tokens):
    """Nodes and the model or subcircuit of an X line."""
    positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(positional) < 2:
        raise MeasureError(f"cannot read the instance line {' '.join(tokens)!r}")
    return positional[:-1], positional[-1]


def transistors(cells, cell, nodes=None, prefix=""):
    """Name and drain, gate, source nodes of every FET of a cell, through its
    own subcircuits. A node is a port of the cell or a dotted path inside it.
    Any other element that is not a kit passive is refused, so that none is
    skipped unseen."""
    definition = cells[cell]
    nodes = nodes or {port: port for port in definition["ports"]}
    found = []

    def net(node):
        return nodes.get(node, f"{prefix}{node}")

    for tokens in definition["lines"]:
        if tokens[0].startswith(".") or tokens[0][0] in "rcl":
            continue
        if tokens[0][0] != "x":
            raise MeasureError(f"{cell}: cannot read the element {' '.join(tokens)!r}")
        terminals, model = instance_nodes(tokens)
        if FET.match(model):
            if len(terminals) != 4:
                raise MeasureError(f"{cell}: {tokens[0]} has {len(terminals)} terminals, expected 4")
            found.append({"name": prefix + tokens[0], "model": model, "d": net(terminals[0]),
                          "g": net(terminals[1]), "s": net(terminals[2])})
        elif model in cells:
            inner = cells[model]["ports"]
            if len(inner) != len(terminals):
                raise MeasureError(f"{cell}: {tokens[0]} gives {model} {len(terminals)} nodes "
                                   f"for {len(inner)} ports")
            mapping = {port: net(node) for port, node in zip(inner, terminals)}
            found += transistors(cells, model, mapping, f"{prefix}{tokens[0]}.")
        elif not PASSIVE.match(model):
            raise MeasureError(f"{cell}: {tokens[0]} is a {model}, neither a FET, a kit passive "
                               f"nor a subcircuit of the netlist")
    return found


def instance_of(definition, subckt, where):
    """Ports of one instance of subckt in a parent, mapped to the parent's nets."""
    hits = [tokens for tokens in definition["lines"]
            if tokens[0].startswith("x") and instance_nodes(tokens)[1] == subckt]
    if len(hits) != 1:
        raise MeasureError(f"{where}: expected one instance of {subckt}, found {len(hits)}")
    return hits[0][0], instance_nodes(hits[0])[0]


def resolver(top, bench, cell, cells):
    """Map a cell's node to the vector name that ngspice gives it in the bench."""
    dut_name, dut_nodes = instance_of(bench, TOP, "device deck")
    cell_name, cell_nodes = instance_of(top, cell, TOP)
    if len(dut_nodes) != len(top["ports"]) or len(cell_nodes) != len(cells[cell]["ports"]):
        raise MeasureError(f"{cell}: port count differs from its instance")
    to_top = dict(zip(cells[cell]["ports"], cell_nodes))
    to_bench = dict(zip(top["ports"], dut_nodes))

    def vector(node):
        if node not in to_top:
            return f"{dut_name}.{cell_name}.{node}"
        net = to_top[node]
        if net not in to_bench:
            return f"{dut_name}.{net}"
        net = to_bench[net]
        return None if net in ("0", "gnd") else net
    return cell_name, vector


def read_columns(path):
    """Columns of a wrdata file by lower-case name, each v(NODE) also as NODE."""
    text = Path(path).read_text()
    rows = text.splitlines()
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = rows[0].split()
    try:
        data = np.array([[float(token) for token in row.split()] for row in rows[1:]])
    except ValueError as exc:
        raise MeasureError(f"{path}: cannot read a value ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: columns do not match the header")
    columns = {}
    for index, name in enumerate(names):
        name = name.lower()
        columns[name] = data[:, index]
        if not name.startswith("v("):
            columns[f"v({name})"] = data[:, index]
    return columns


def simulate(folder, corner, deck, devices, vectors, params, label):
    """One transient: the largest pair voltage with its device, the count over
    the limit and the largest that swings, and each device's terminal waves."""
    log(f"transient, {label}, {len(vectors)} nodes")
    write_params(folder, "devices_params.sp", corner, params, control=["t_stop", "t_keep"])
    (folder / "devices_tran.dat").unlink(missing_ok=True)
    run_ngspice(deck, folder / f"devices_tran_{label.split(',')[0].replace(' ', '_')}.log", folder)
    data = read_columns(folder / "devices_tran.dat")
    missing = [vector for vector in vectors if vector not in data]
    if missing:
        raise MeasureError(f"{label}: the transient wrote no {missing[0]} "
                           f"({len(missing)} missing)")
    if data["time"][-1] - data["time"][0] < 0.9 * WINDOW:
        raise MeasureError(f"{label}: the transient kept only {data['time'][-1]:.3g} s")

    # take each pair's largest magnitude, with its mean to tell rail from swing
    zero = np.zeros_like(data["time"])
    listed, waves = [], {}
    for device in devices:
        wave = {terminal: zero if name is None else data[f"v({name})"]
                for terminal, name in device["vectors"].items()}
        waves[device["where"]] = wave
        for first, second in PAIRS:
            difference = wave[first] - wave[second]
            largest = float(np.max(np.abs(difference)))
            listed.append((largest, float(np.mean(difference)), device, f"V{first}{second}",
                           float(np.ptp(difference))))
    listed.sort(key=lambda item: item[0], reverse=True)
    over = [item for item in listed if item[0] > LIMIT]
    for largest, mean, device, pair, ptp in over or listed[:1]:
        cause = "swing" if ptp > SWING else "rail"
        log(f"{label}: {device['where']} ({device['model'][14:]}, d {device['d']}, "
            f"g {device['g']}, s {device['s']}) abs({pair}) {largest:.3f} V, "
            f"mean {mean:+.3f} V, {cause}")
    swing = [item for item in listed if item[4] > SWING]
    if swing:
        largest, mean, device, pair, ptp = swing[0]
        log(f"{label}: largest that swings with the tone: {device['where']} abs({pair}) "
            f"{largest:.3f} V, mean {mean:+.3f} V, {ptp:.3f} V peak to peak")
    return (listed[0], len(over), swing[0][0] if swing else 0.0), waves


def switch_threshold(root, folder, header, vgs):
    """Threshold of a kit nfet sized as the low-gain switch, at the corner, with
    its gate at vgs and a small drain voltage, as when it is on."""
    text = (root / "circuits" / "lg_shunt.spice").read_text()
    found = re.search(r"^XMsw\s.*$", text, re.MULTILINE)
    if not found:
        raise MeasureError("circuits/lg_shunt.spice: no switch XMsw")
    size = dict(re.findall(r"\b(W|L|nf)=([\d.]+)", found.group(0)))
    if set(size) != {"W", "L", "nf"}:
        raise MeasureError(f"circuits/lg_shunt.spice: cannot read the switch's size from "
                           f"{found.group(0)!r}")
    write_params(folder, "switch_params.sp", [header],
                 {"sw_w": size["W"], "sw_l": size["L"], "sw_nf": size["nf"],
                  "sw_vg": f"{vgs:.4f}", "sw_vd": f"{SWITCH_VDS:g}"})
    text = run_ngspice(root / "benches" / "switch_vth.sp", folder / "switch_vth.log", folder)
    value = re.search(r"^vth\s*=\s*(\S+)", text, re.MULTILINE)
    if not value:
        raise MeasureError("switch_vth.log: no vth printed")
    return float(value.group(1))


def main():
    folder = run_dir()
    root = project_root()
    netlist = environment_value("SIGNOFF_NETLIST")
    corner = [environment_value("SIGNOFF_HEADER"), netlist]

    # find every transistor of the listed cells
    cells = subcircuits(logical_lines(netlist))
    top = subcircuits(logical_lines(root / "circuits" / f"{TOP}.spice")).get(TOP)
    if top is None:
        raise MeasureError(f"circuits/{TOP}.spice has no subcircuit {TOP}")
    devices = []
    for cell in CELLS:
        if cell not in cells:
            raise MeasureError(f"{netlist}: no subcircuit {cell}")
        found = transistors(cells, cell)
        if not found:
            raise MeasureError(f"{cell}: no transistor found in its netlist")
        log(f"{cell}: {len(found)} transistors")
        devices += [dict(device, cell=cell) for device in found]

    # find the peak code by AC of every code
    log("AC sweep of every code")
    s21 = ac_s21_of_codes(root, folder, corner, "devices_ac.log")
    peak = int(np.argmax(s21))

    # map each terminal to its vector
    deck = root / "benches" / "devices_tran.sp"
    bench = subcircuits([".subckt bench"] + deck.read_text().splitlines() + [".ends"])["bench"]
    nets = set()
    for device in devices:
        prefix, vector = resolver(top, bench, device["cell"], cells)
        device["where"] = f"{prefix}.{device['name']}"
        device["vectors"] = {terminal: vector(device[terminal]) for terminal in "dgs"}
        nets |= {name for name in device["vectors"].values() if name}
    vectors = sorted(f"v({net})" for net in nets)
    lines = ["* devices_save.sp, written for this run by its command bench"]
    lines += [f".save {vector}" for vector in vectors]
    (folder / "devices_save.sp").write_text("\n".join(lines) + "\n")

    # simulate the tone at the peak code and at code 0, then low gain
    # Each run starts from the operating point with EN high, so that only the
    # tone and the detector have to settle before the kept 30 ns.
    worst = {}
    for code in sorted({peak, 0}, reverse=True):
        params = {"tone_emf": f"{tone.emf_from_dbm(TONE_DBM):.6g}", "code": code,
                  "en_rise": 0, "t_stop": f"{STOP:g}", "t_keep": f"{STOP - WINDOW:g}"}
        worst[code], _ = simulate(folder, corner, deck, devices, vectors, params, f"code {code}")
    params = {"tone_emf": f"{tone.emf_from_dbm(LOW_GAIN_DBM):.6g}", "code": peak,
              "en_rise": 0, "lg": 1, "det_en": 0, "t_stop": f"{STOP:g}",
              "t_keep": f"{STOP - WINDOW:g}"}
    low_gain, waves = simulate(folder, corner, deck, devices, vectors, params,
                               f"low gain at code {peak}, {LOW_GAIN_DBM:g} dBm")

    # take the switch's least overdrive over the tone
    switches = [device for device in devices
                if device["cell"] == "lna_core" and device["g"] == SWITCH_GATE]
    if not switches:
        raise MeasureError(f"lna_core: no transistor with its gate on {SWITCH_GATE}")
    least = min(float(np.min(wave["g"] - np.maximum(wave["d"], wave["s"])))
                for wave in (waves[device["where"]] for device in switches))
    vth = switch_threshold(root, folder, corner[0], least)
    log(f"low-gain switch: {len(switches)} devices, least Vgs {least:.3f} V, Vth {vth:.3f} V")

    # report
    for name, code in (("peak", peak), ("code0", 0)):
        (largest, _, device, pair, _), count, swing = worst[code]
        emit(f"vmax_{name}_v", largest)
        emit(f"vmax_swing_{name}_v", swing)
        emit(f"over_{name}", count)
    (largest, _, device, pair, _), _, _ = max(worst.values(), key=lambda item: item[0][0])
    log(f"largest: {device['where']} abs({pair}) {largest:.3f} V")
    emit("peak_code", peak)
    emit("vmax_v", largest)
    emit("devices", len(devices))

    (largest, _, device, pair, _), count, swing = low_gain
    log(f"low gain: {device['where']} abs({pair}) {largest:.3f} V")
    emit("lg_vmax_v", largest)
    emit("lg_vmax_swing_v", swing)
    emit("lg_over", count)
    emit("lg_switch_od_mv", 1000 * (least - vth))
    emit("ngspice_cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    main()
