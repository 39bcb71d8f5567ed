import re
from collections import namedtuple

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# A transistor of core_path with its nets named as Magic names them: a net n inside
# instance x1 is x1_n. Drain and source are kept as a set, since extraction may swap them.
Device = namedtuple("Device", "path kind gate channel fingers")


def subcircuits(text):
    """{name: (ports, body lines)} of a SPICE text, lower case, continuation lines joined."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def fingers(value, parameters):
    value = value.strip("{}'")
    return int(float(parameters.get(value, value)))


def flatten(cells, name, nets=None, prefix="", path="", parameters=None):
    """Every transistor under subcircuit name, its nets mapped to the top's."""
    ports, body = cells[name]
    nets = nets or {port: port for port in ports}
    parameters = parameters or {}
    for words in body:
        if not words[0].startswith("x"):
            continue
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        model, pins = pins[-1], pins[:-1]
        named = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
        if model in MODELS:
            drain, gate, source = named[:3]
            count = fingers(settings.get("ng", "1"), parameters) * fingers(settings.get("m", "1"), parameters)
            yield Device(f"{path}{words[0]}", MODELS[model], gate, frozenset((drain, source)), count)
        elif model in cells:
            inner = dict(zip(cells[model][0], named))
            values = {key: value.strip("{}'") for key, value in settings.items()}
            yield from flatten(cells, model, inner, f"{prefix}{words[0]}_", f"{path}{words[0]}.", {**parameters, **values})


def find(devices, kind, gate, channel):
    """Devices of one kind whose gate net and one channel net match the patterns."""
    return [device for device in devices if device.kind == kind and re.fullmatch(gate, device.gate)
            and any(re.fullmatch(channel, net) for net in device.channel)]
