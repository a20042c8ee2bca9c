"""The sense amplifier is a StrongARM latch: the bitlines reach only the gates of an input pair whose sources
meet at a tail clocked from SAE, with cross-coupled NMOS and PMOS pairs above the pair."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIER = ROOT / "spice" / "bittle_sa.spice"
CASES = ROOT / "tests" / "cases"


def read_subcircuit(path, name):
    """Ports and devices (drain, gate, source, body, model) of one subcircuit, continuation lines joined."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or not nodes[4].startswith("sky130_fd_pr__"):
                raise AssertionError(f"{path.name}: {words[0]} is not a four-terminal kit device: {line}")
            devices[words[0]] = {"d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3], "model": nodes[4]}
    if ports is None:
        raise AssertionError(f"{path.name}: no subcircuit {name}")
    return ports, devices


def channel(device):
    return {device["d"], device["s"]}


def driven_from(net, devices, start, supplies):
    """True where net is start, or the output of an inverter (one NMOS, one PMOS, same gate) fed from start."""
    seen = set()
    while net not in seen:
        if net == start:
            return True
        seen.add(net)
        gates = {device["g"] for device in devices.values()
                 if net in channel(device) and channel(device) & supplies}
        if len(gates) != 1:
            return False
        net = gates.pop()
    return False


def strongarm_faults(path):
    """Every way in which the amplifier in path departs from a StrongARM latch on the bitlines."""
    ports, devices = read_subcircuit(path, "bittle_sa")
    faults = []
    for bitline in ("BL", "BLB"):
        if bitline not in ports:
            faults.append(f"no port {bitline}")
    supplies = {port for port in ports if port in ("VDD", "VSS", "VDDA")}

    # the bitlines reach gates only
    for name, device in devices.items():
        for terminal in ("d", "s", "b"):
            if device[terminal] in ("BL", "BLB"):
                faults.append(f"{name} has {device[terminal]} on its {terminal} terminal")
    inputs = {bitline: [name for name, device in devices.items() if device["g"] == bitline]
              for bitline in ("BL", "BLB")}
    for bitline, names in inputs.items():
        if len(names) != 1:
            faults.append(f"{bitline} gates {len(names)} devices, not one input device")
    if faults:
        return faults

    # an input pair whose sources meet at a tail clocked from SAE
    left, right = devices[inputs["BL"][0]], devices[inputs["BLB"][0]]
    if left["model"] != right["model"] or "nfet" not in left["model"]:
        return faults + ["the input devices are not an NMOS pair of one model"]
    tails = (channel(left) & channel(right)) - supplies
    if len(tails) != 1:
        return faults + ["the input pair's sources do not meet at one node"]
    tail = tails.pop()
    clocked = [name for name, device in devices.items()
               if tail in channel(device) and channel(device) & supplies
               and driven_from(device["g"], devices, "SAE", supplies)]
    if not clocked:
        faults.append(f"no device clocked from SAE joins the input pair's sources ({tail}) to a supply")

    # cross-coupled pairs above the input pair
    drains = [(channel(left) - {tail}).pop(), (channel(right) - {tail}).pop()]
    regenerative = []
    for drain in drains:
        above = [device for device in devices.values() if "nfet" in device["model"] and drain in channel(device)
                 and device["g"] not in ("BL", "BLB") and not driven_from(device["g"], devices, "SAE", supplies)]
        if len(above) != 1:
            faults.append(f"{drain} has {len(above)} NMOS above it, not one of a cross-coupled pair")
            return faults
        regenerative.append(above[0])
    outputs = [(channel(device) - set(drains)).pop() for device in regenerative]
    if regenerative[0]["g"] != outputs[1] or regenerative[1]["g"] != outputs[0]:
        faults.append("the NMOS above the input pair are not cross-coupled")
    for index, output in enumerate(outputs):
        other = outputs[1 - index]
        pmos = [device for device in devices.values() if "pfet" in device["model"] and output in channel(device)
                and device["g"] == other and channel(device) & supplies]
        if len(pmos) != 1:
            faults.append(f"{output} has no PMOS from a supply gated by {other}")

    # reset devices on the latch's four nodes
    for node in outputs + drains:
        reset = [device for device in devices.values() if node in channel(device)
                 and driven_from(device["g"], devices, "SAE", supplies) and channel(device) & supplies]
        if not reset:
            faults.append(f"no reset device clocked from SAE on {node}")
    return faults


def test_amplifier_is_a_strongarm_latch_on_the_bitlines():
    assert strongarm_faults(AMPLIFIER) == []


def test_isolation_latch_is_refused():
    faults = strongarm_faults(CASES / "sa_isolation_latch.spice")
    assert any("BL on its" in fault for fault in faults)


def amplifier_with(tmp_path, old, new):
    text = AMPLIFIER.read_text()
    assert old in text
    path = tmp_path / "bittle_sa.spice"
    path.write_text(text.replace(old, new))
    return path


def test_tail_not_clocked_is_refused(tmp_path):
    tail = next(line for line in AMPLIFIER.read_text().splitlines() if line.startswith("xtail "))
    path = amplifier_with(tmp_path, tail, tail.replace(" SAE ", " VDD ", 1))
    assert any("no device clocked from SAE" in fault for fault in strongarm_faults(path))


def test_input_pair_without_reset_is_refused(tmp_path):
    reset = next(line for line in AMPLIFIER.read_text().splitlines() if line.startswith("xrdl "))
    path = amplifier_with(tmp_path, reset + "\n", "")
    assert any("no reset device" in fault for fault in strongarm_faults(path))
