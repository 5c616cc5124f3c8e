"""SPICE subcircuit writer"""
import copy

# Longest channel the kit's MOS models accept, in um
MAX_LENGTH = 10.0

MOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")
CAP_MODELS = ("cap_cmim",)


def number(value):
    """Format a length in um as a SPICE value."""
    return f"{value:.4g}u"


def unit_lines(device):
    """One instance line for every unit, and every series segment, of a MOS device."""
    name, model = device["name"], device["model"]
    if model not in MOS_MODELS:
        raise ValueError(f"{name}: unknown MOS model {model!r}")
    if device["l"] > MAX_LENGTH + 1e-9:
        raise ValueError(f"{name}: segment length {device['l']} um is over {MAX_LENGTH} um")
    series = device.get("series", 1)
    size = f"w={number(device['w'])} l={number(device['l'])} ng={device.get('ng', 1)}"
    lines = []
    for unit in range(1, device["units"] + 1):
        # chain the segments from source to drain
        nets = [device["s"]]
        nets += [f"{name}_{unit}_{k}" for k in range(1, series)]
        nets += [device["d"]]
        for k in range(series):
            suffix = f"{unit}" if series == 1 else f"{unit}_{k + 1}"
            lines.append(f"X{name}_{suffix} {nets[k + 1]} {device['g']} {nets[k]} {device['b']} {model} {size}")
    return lines


def cap_lines(cap):
    """One instance line for every unit of a MIM capacitor, top plate first."""
    if cap.get("model", "cap_cmim") not in CAP_MODELS:
        raise ValueError(f"{cap['name']}: unknown capacitor model {cap.get('model')!r}")
    size = f"w={number(cap['w'])} l={number(cap['l'])}"
    return [f"X{cap['name']}_{unit} {cap['plus']} {cap['minus']} cap_cmim {size}"
            for unit in range(1, cap["units"] + 1)]


def subcircuit(name, block):
    """Write a block's devices and capacitors as one subcircuit."""
    lines = [f".subckt {name} {' '.join(block['ports'])}"]
    for device in block["devices"]:
        lines += unit_lines(device)
    for cap in block.get("caps", []):
        lines += cap_lines(cap)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def part(block, names, ports):
    """The devices and capacitors of block named in names, with the given ports and the matched groups inside them."""
    devices = [copy.deepcopy(device) for device in block["devices"] if device["name"] in names]
    caps = [copy.deepcopy(cap) for cap in block.get("caps", []) if cap["name"] in names]
    missing = sorted(set(names) - {item["name"] for item in devices + caps})
    if missing:
        raise ValueError(f"the block has no devices {missing}")

    # every port must reach a terminal
    nets = {device[terminal] for device in devices for terminal in "dgsb"}
    nets |= {cap[side] for cap in caps for side in ("plus", "minus")}
    unused = [port for port in ports if port not in nets]
    if unused:
        raise ValueError(f"ports {unused} reach no device")
    matched = [list(group) for group in block.get("matched", []) if set(group) <= set(names)]
    return {"ports": list(ports), "devices": devices, "caps": caps, "matched": matched}


def channel_part(design, names, ports):
    """A part of the design file's channel, as part() gives it."""
    if "channel" not in design:
        raise KeyError("the design file has no 'channel' block")
    return part(design["channel"], names, ports)
