"""lisca fit: bank values from the bank and environment netlists"""

import re
from pathlib import Path

from fit_data import FitError

POSITIONS = 10
SLICES = range(1, 9)
POWER_PADS = (0, 9)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


def spice_number(text, where):
    """A SPICE value such as 0.05, 20p, 5f or 1.5k."""
    match = NUMBER.match(text)
    if not match:
        raise FitError(f"{where}: '{text}' is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(path):
    """Lines in lower case with continuations joined and comments dropped,
    each with its line number."""
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for number, line in enumerate(raw, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise FitError(f"{path} line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].lower())
            continue
        lines.append((number, stripped.lower()))
    return lines


class Subckt:
    """One subcircuit: ports, resistors, capacitors, instances."""

    def __init__(self, path, name):
        self.path, self.name = path, name
        self.ports = None
        self.resistors, self.capacitors, self.instances = [], [], []
        inside = False
        for number, line in logical_lines(path):
            fields = line.split()
            head = fields[0]
            where = f"{path} line {number}"
            if head == ".subckt":
                if len(fields) > 1 and fields[1] == name:
                    if self.ports is not None:
                        raise FitError(f"{where}: a second {name}")
                    self.ports = fields[2:]
                    inside = True
                continue
            if head == ".ends":
                inside = False
                continue
            if not inside:
                continue
            kind = head[0]
            if kind in "rc":
                if len(fields) < 4:
                    raise FitError(f"{where}: '{line}' has no value")
                value = spice_number(fields[3], where)
                element = (fields[0], fields[1], fields[2], value)
                (self.resistors if kind == "r" else self.capacitors).append(element)
            elif kind == "x":
                nodes = [field for field in fields[1:] if "=" not in field]
                self.instances.append((fields[0], nodes[:-1], nodes[-1]))
        if self.ports is None:
            raise FitError(f"{path}: no subcircuit {name}")

    def port(self, name):
        if name.lower() in self.ports:
            return name.lower()
        raise FitError(f"{self.path}: {self.name} has no port {name}")

    def resistance(self, a, b):
        """Resistance between two nets: 0 if they are one net, else the
        resistors joining them in parallel."""
        if a == b:
            return 0.0
        joined = [r for _, n1, n2, r in self.resistors if {n1, n2} == {a, b}]
        if not joined:
            raise FitError(f"{self.path}: {self.name} has no resistor between {a} and {b}")
        if any(r <= 0 for r in joined):
            raise FitError(f"{self.path}: a resistor between {a} and {b} is not positive")
        return 1.0 / sum(1.0 / r for r in joined)

    def instances_of(self, cell):
        return [(name, nodes) for name, nodes, of in self.instances if of == cell]


def bank_values(bank_path, env_path):
    """The bank's values in the order of the parameter file."""
    bank = Subckt(bank_path, "lisca_bank")
    env = Subckt(env_path, "bank_env")
    values = {}
    values["bus_vdd"] = [bank.resistance(bank.port(f"VDD{k}"), bank.port(f"VDD{k + 1}"))
                         for k in range(POSITIONS - 1)]
    values["bus_vss"] = [bank.resistance(bank.port(f"VSS{k}"), bank.port(f"VSS{k + 1}"))
                         for k in range(POSITIONS - 1)]

    strap_pad = [0.0] * POSITIONS
    strap_vdd = [0.0] * POSITIONS
    strap_vss = [0.0] * POSITIONS
    rc_nets = set()
    slices = bank.instances_of("io_slice")
    for k in SLICES:
        pgate = bank.port(f"PGATE{k}")
        found = [nodes for _, nodes in slices if len(nodes) == 6 and nodes[4] == pgate]
        if len(found) != 1:
            raise FitError(f"{bank_path}: {len(found)} io_slice instances on {pgate}, expected one")
        pad, vdd, vss, rc = found[0][0], found[0][1], found[0][2], found[0][3]
        strap_pad[k] = bank.resistance(bank.port(f"PAD{k}"), pad)
        strap_vdd[k] = bank.resistance(bank.port(f"VDD{k}"), vdd)
        strap_vss[k] = bank.resistance(bank.port(f"VSS{k}"), vss)
        rc_nets.add(rc)
    clamps = bank.instances_of("power_clamp")
    for k in POWER_PADS:
        vdd_port, vss_port = bank.port(f"VDD{k}"), bank.port(f"VSS{k}")
        found = [nodes for _, nodes in clamps if len(nodes) == 3 and
                 (nodes[0] == vdd_port or any({n1, n2} == {nodes[0], vdd_port}
                                              for _, n1, n2, _ in bank.resistors))]
        if len(found) != 1:
            raise FitError(f"{bank_path}: {len(found)} power_clamp instances at {vdd_port}, "
                           f"expected one")
        strap_vdd[k] = bank.resistance(vdd_port, found[0][0])
        strap_vss[k] = bank.resistance(vss_port, found[0][1])
        rc_nets.add(found[0][2])
    values["strap_pad"], values["strap_vdd"], values["strap_vss"] = strap_pad, strap_vdd, strap_vss

    chip_r, chip_c = [], []
    for k in range(POSITIONS):
        vdd_port, vss_port = env.port(f"VDD{k}"), env.port(f"VSS{k}")
        caps = [(n1 if n2 == vss_port else n2, c) for _, n1, n2, c in env.capacitors
                if vss_port in (n1, n2) and (n1, n2) != (vss_port, vss_port)]
        branches = []
        for node, c in caps:
            if node == vdd_port or any({n1, n2} == {node, vdd_port} for _, n1, n2, _ in env.resistors):
                branches.append((env.resistance(vdd_port, node), c))
        if len(branches) != 1:
            raise FitError(f"{env_path}: {len(branches)} chip capacitors from {vdd_port} "
                           f"to {vss_port}, expected one")
        chip_r.append(branches[0][0])
        chip_c.append(branches[0][1])
    values["chip_r"], values["chip_c"] = chip_r, chip_c

    cext = [c for _, n1, n2, c in bank.capacitors if (n1 in rc_nets) != (n2 in rc_nets)]
    if not cext:
        raise FitError(f"{bank_path}: no capacitor on ESD_RC ({' '.join(sorted(rc_nets))})")
    values["rc_cext"] = [sum(cext)]
    return values
