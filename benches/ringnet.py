# ==============================================================================
# ringnet.py    The ring as signoff hands it over: schematic or extracted
# ==============================================================================
# The schematic ring holds five ring_stage instances xs0 to xs4; the extracted
# ring is flat, with the schematic's net names joined by "_" (xs0/x becomes
# xs0_x) and its devices renumbered. The command benches cut stage 0 out of
# either, name its inner nets, and find its devices by their connections.

import re
from pathlib import Path

STAGES = 5

# nets of the other four stages, in both forms
OTHER_PORTS = {f"{name}{index}" for name in ("en", "trip") for index in range(1, STAGES)}
OTHER_INNER = re.compile(r"^xs[1-4][_.]")

# nets that every stage shares, as named in the ring's subcircuit
SHARED = re.compile(r"^(vdd|vss|bias|tc\d|rng\d|fc\d|selb\d)$")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ring_body(netlist):
    """The element lines of subcircuit ring, comments left out."""
    body, inside = [], False
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if words[:2] == [".subckt", "ring"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside and words and not words[0].startswith("*"):
            body.append(line)
    raise NetlistError(f"no complete subcircuit ring in {netlist}")


def is_flat(body):
    """True for an extracted ring, which has no stage instances."""
    hierarchical = any(line.split()[0].lower() == "xs0" for line in body)
    flat = any(word.startswith("xs0_") for line in body for word in line.split()[1:])
    if hierarchical == flat:
        raise NetlistError("the ring has neither a stage instance xs0 nor nets named xs0_*")
    return flat


def nets_of(line):
    """The words of an element line that can be nets: no parameters, no model."""
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[:-1] if line[0] in "xX" else words[:2]


def one_stage(netlist, name="trim_stage"):
    """Stage 0 of the ring with the shared bias and decoder, as a subcircuit.

    Every element that touches a net of stages 1 to 4 is left out: their
    instances in the schematic, their devices and coupling capacitors in the
    extracted ring. Ports: vdd vss en0 trip0, then the code pins.
    """
    body = ring_body(netlist)
    is_flat(body)
    kept = [line for line in body
            if not any(net in OTHER_PORTS or OTHER_INNER.match(net) for net in nets_of(line))]
    codes = [f"tc{bit}" for bit in range(4)] + [f"rng{bit}" for bit in range(3)] + [f"fc{bit}" for bit in range(7)]
    ports = " ".join(["vdd", "vss", "en0", "trip0"] + codes)
    return f".subckt {name} {ports}\n" + "\n".join(kept) + f"\n.ends {name}\n"


def stage_net(netlist, instance, net, stage=0):
    """The name of a stage's inner net from outside an instance of one_stage or ring."""
    if is_flat(ring_body(netlist)):
        return f"{instance}.xs{stage}_{net}"
    return f"{instance}.xs{stage}.{net}"


def stage_device(schematic, device):
    """(model, {drain, source}, gate) of a ring_stage device, from the schematic."""
    inside = False
    for line in logical_lines(Path(schematic).read_text()):
        words = line.split()
        if words[:2] == [".subckt", "ring_stage"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].lower() == device.lower():
            drain, gate, source = words[1:4]
            return words[5], frozenset((drain, source)), gate
    raise NetlistError(f"no device {device} in ring_stage of {schematic}")


def device_path(netlist, schematic, stage, device):
    """The instance path, inside the ring, of one stage device.

    In the schematic it is xsN.device. In the extracted ring it is the one
    device of the same model whose gate and channel ends connect as the
    schematic's do.
    """
    body = ring_body(netlist)
    if not is_flat(body):
        return f"xs{stage}.{device}"
    model, ends, gate = stage_device(schematic, device)

    def flat(net):
        if net in ("en", "trip"):
            return f"{net}{stage}"
        return net if SHARED.match(net) else f"xs{stage}_{net}"

    want_ends, want_gate = frozenset(flat(net) for net in ends), flat(gate)
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX" and len(words) == 6 and words[5] == model:
            if words[2] == want_gate and frozenset((words[1], words[3])) == want_ends:
                found.append(words[0].lower())
    if len(found) != 1:
        raise NetlistError(f"{len(found)} devices of the extracted ring match {device} of stage {stage} "
                           f"({model}, gate {want_gate}, ends {' '.join(sorted(want_ends))})")
    return found[0]
