# ------------------------------------------------------------------
# bias.py   bias cell operating point and power-up benches
# ------------------------------------------------------------------
#
# The reference, pair, replica, fast replica, injector and chain
# currents flow inside the cell, where a deck's own sources cannot
# reach them. The command therefore finds those devices in the netlist
# by model, size and terminal nets, puts a 0 V source in series with
# one terminal of each, and sums each group's sources on a behavioural
# source whose node the deck reads. The schematic is flattened first,
# with x1/n written x1_n as extraction writes it, so that one search
# serves both forms.

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..blocks.bias import STARTING, fast_units
from .gate_offset import read_columns, signoff_inputs, simulate
from .rectifier import MeasureError

CELL         = "bias"
BENCHES      = Path(__file__).resolve().parents[2] / "benches"
DC_DECK      = BENCHES / "bias.sp"
POWERUP_DECK = BENCHES / "bias_powerup.sp"
SETTLE_DECK  = BENCHES / "bias_settle.sp"
PROBED_FILE  = "bias_probed.spice"
KIT_PREFIX   = "sky130_fd_pr__"

FINGERS_PER_UNIT = 2        # each unit is two fingers around one drain
SIZE_TOLERANCE   = 0.01     # relative, on widths and lengths read from the netlist

# A core in its zero-current state carries femtoamperes. The design's
# reference is 2 nA and falls to about 1.1 nA at ss_cold, so a tenth of a
# nanoampere parts the two states with margin at every corner.
LIVE_FLOOR_NA = 0.1

DC_FIGURES = ("iref_na", "ipair_na", "i_first_na", "i_cs_na", "i_inv_na", "i_boost_na", "boost_standby_na",
              "ireplica_na", "vb_mv", "supply_na", "power_nw", "startup_pa", "fast_vb_shift_mv", "fast_current_na")

# When Newton fails, ngspice steps time from a cold start and reports
# where it stopped as the operating point, which is no DC solution. A cell
# whose resistor is open leaves its source node on nothing but gmin, and
# Newton then fails at the deck's 10 fS. The run is made again at the
# kit's default of 1 pS, which the deck's comment prices at 1.7 % of the
# reference, and still fails if that too falls back.
FALLBACK      = "Transient op"
RETRY_OPTIONS = ".options gmin=1e-12"

RAMPS            = ("10us", "1ms")
WAVEFORM_COLUMNS = ("time", "iref", "injector")
REFERENCE_FIGURE = "reference_na"


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
          ("p", 1e-12), ("f", 1e-15))

# Terminals of each element kind other than a subcircuit instance
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "q": 3, "j": 3,
             "e": 4, "g": 4, "m": 4}

GROUNDS = {"0", "gnd"}


def spice_number(word):
    """A SPICE number with its scale suffix and any unit letters after it."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", word.strip().lower())
    if not found:
        raise MeasureError(f"'{word}' is not a number")
    value, suffix = float(found[1]), found[2]
    for scale, factor in SCALES:
        if suffix.startswith(scale):
            return value * factor
    return value


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", re.split(r"\s[$;]", raw, maxsplit=1)[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist opens with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


def read_subcircuits(text):
    """Each subcircuit by its lower-case name, and the control lines outside them."""
    found, outside, current = {}, [], None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError("a .subckt line gives no name")
            if current is not None:
                raise MeasureError(f"the subcircuit {words[1]} is defined inside {current.name}")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError("the netlist holds an .ends with no .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line.lower())
        elif words[0].startswith(".") and words[0] != ".end":
            outside.append(line)
    if current is not None:
        raise MeasureError(f"the subcircuit {current.name} has no .ends")
    return found, outside


def element_nodes(words, subcircuits):
    """How many of the words after the name are nodes, and the subcircuit an instance calls, if defined here."""
    kind = words[0][0]
    if kind == "x":
        positional = [word for word in words if "=" not in word]
        if len(positional) < 3:
            raise MeasureError(f"the instance '{' '.join(words)[:60]}' names no nodes or no subcircuit")
        return len(positional) - 2, subcircuits.get(positional[-1])
    if kind not in TERMINALS:
        raise MeasureError(f"the element '{' '.join(words)[:60]}' is of a kind this bench cannot read")
    if len(words) <= TERMINALS[kind]:
        raise MeasureError(f"the element '{' '.join(words)[:60]}' has too few nodes")
    return TERMINALS[kind], None


def flatten(text, top=CELL):
    """The cell as one flat subcircuit, with nets and names inside instances prefixed by the instance's path."""
    subcircuits, outside = read_subcircuits(text)
    if top not in subcircuits:
        raise MeasureError(f"the netlist defines no subcircuit {top}")
    lines = []

    def expand(cell, prefix, nets, depth):
        if depth > 16:
            raise MeasureError(f"the subcircuit {cell.name} calls itself")
        for line in cell.body:
            words = line.split()
            count, inner = element_nodes(words, subcircuits)
            nodes = [word if word in GROUNDS else nets.get(word, prefix + word) for word in words[1:1 + count]]
            if inner is not None:
                if len(nodes) != len(inner.ports):
                    raise MeasureError(f"the instance {words[0]} gives {len(nodes)} nodes to {inner.name}, "
                                       f"which has {len(inner.ports)} ports")
                expand(inner, f"{prefix}{words[0]}_", dict(zip(inner.ports, nodes)), depth + 1)
                continue
            name = words[0]
            if prefix:
                name = prefix + name if name[0] == "x" else name[0] + prefix + name
            lines.append(" ".join([name, *nodes, *words[1 + count:]]))

    cell = subcircuits[top]
    expand(cell, "", {port: port for port in cell.ports}, 0)
    return cell.ports, lines, outside


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

@dataclass
class Device:
    line: int
    name: str
    model: str
    nodes: list
    width: float
    length: float

    def net(self, terminal):
        return base_net(self.nodes[terminal])


def base_net(node):
    """The net that a piece belongs to. Extraction names the pieces of net n n__something."""
    return node.split("__")[0]


def read_devices(lines):
    """Every kit MOS device of the flat cell, with its total width (w times m)."""
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[0][0] not in "xm":
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].removeprefix(KIT_PREFIX)
        if not re.fullmatch(r"[np]fet_\w+", model):
            continue
        if len(positional) != 6:
            raise MeasureError(f"the device {words[0]} has {len(positional) - 2} terminals, not 4")
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width = spice_number(settings["w"]) * spice_number(settings.get("m", "1"))
            length = spice_number(settings["l"])
        except KeyError as missing:
            raise MeasureError(f"the device {words[0]} gives no {missing.args[0]}") from None
        devices.append(Device(index, words[0], model, positional[1:5], width, length))
    return devices


@dataclass(frozen=True)
class Group:
    """Devices found by model, gate net and diffusion nets. The source goes on the diffusion at probe."""
    name: str
    about: str
    model: str
    gate: str
    diffusions: tuple
    probe: str
    count: int
    width: float
    length: float

    def matches(self, device):
        if device.model != self.model or (self.gate and device.net(1) != self.gate):
            return False
        remaining = [device.net(0), device.net(2)]
        for net in self.diffusions:
            if net not in remaining:
                return False
            remaining.remove(net)
        return True

    def probe_terminal(self, device):
        for terminal in (0, 2):
            if device.net(terminal) == self.probe:
                return terminal
        raise MeasureError(f"the {self.about} {device.name} has no diffusion on {self.probe}")


def groups(sizing=STARTING):
    n_width, n_length = sizing.n_unit
    replica_width, replica_length = sizing.replica
    diode_fingers = FINGERS_PER_UNIT
    pair_fingers = dict(sizing.pair_units)["pg"] * FINGERS_PER_UNIT
    fast_fingers = fast_units(sizing)
    return (
        Group("iref", "ng diode", "nfet_01v8", "ng", ("ng", "vss"), "ng", diode_fingers, diode_fingers * n_width, n_length),
        Group("pair", "pair", "nfet_01v8", "ng", ("pg", "rs"), "pg", pair_fingers, pair_fingers * n_width, n_length),
        Group("replica", "replica", "nfet_01v8_lvt", "", ("vb",), "vb", 1, replica_width, replica_length),
        Group("fast", "fast replica", "nfet_01v8_lvt", "vb", ("fast_sink", "vss"), "fast_sink", fast_fingers,
              fast_fingers * replica_width, replica_length),
        Group("injector", "injector", "nfet_01v8", "kick", (), "pg", 1, *sizing.injector),
        Group("chain", "chain head", "pfet_01v8", "c1", ("vdd",), "vdd", 1, *sizing.chain),
    )


def close(found, expected):
    return abs(found - expected) <= SIZE_TOLERANCE * expected


def find(devices, group):
    """The group's devices, which must add up to the design's width at its length."""
    chosen = [device for device in devices if group.matches(device)]
    if not chosen:
        raise MeasureError(f"no {group.about} ({group.model}, gate {group.gate or 'any'}, "
                           f"diffusions on {' and '.join(group.diffusions) or 'any nets'}) is in the netlist")
    width = sum(device.width for device in chosen)
    wrong = [device.name for device in chosen if not close(device.length, group.length)]
    if wrong or not close(width, group.width):
        raise MeasureError(f"the netlist holds {len(chosen)} {group.about} device{'s' * (len(chosen) != 1)}, "
                           f"{width:g} um wide in all"
                           f"{', with ' + ', '.join(wrong) + ' of another length' if wrong else ''}, where the "
                           f"design has {group.count} of {group.width:g} um in all, {group.length:g} um long")
    return chosen


# ------------------------------------------------------------------
# Probed netlist
# ------------------------------------------------------------------

def probed_netlist(text, sizing=STARTING):
    """The cell with a 0 V source in series with each chosen terminal and each group's sum on node probe_NAME."""
    ports, lines, outside = flatten(text)
    devices = read_devices(lines)
    added = []
    for group in groups(sizing):
        sources = []
        for number, device in enumerate(find(devices, group), 1):
            terminal = group.probe_terminal(device)
            node, source = f"probe_{group.name}_{number}", f"vprobe_{group.name}_{number}"
            words = lines[device.line].split()
            words[1 + terminal] = node
            lines[device.line] = " ".join(words)
            added.append(f"{source} {device.nodes[terminal]} {node} 0")
            sources.append(f"i({source})")
        added.append(f"bprobe_{group.name} probe_{group.name} 0 v = {' + '.join(sources)}")
    return "\n".join([f"* {CELL}, flattened, with a 0 V source in series with each probed terminal", *outside,
                      f".subckt {CELL} {' '.join(ports)}", *lines, *added, f".ends {CELL}", ""])


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def printed(text, names):
    """The values that ngspice printed as name = number, each once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(.*?)[ \t]*$", text)
        if not values:
            raise MeasureError(f"ngspice printed no {name}")
        if len(set(values)) > 1:
            raise MeasureError(f"ngspice printed {name} {len(values)} times, with different values")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasureError(f"ngspice printed {name} as '{values[0][:40]}', which is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"ngspice printed {name} as {values[0]}")
        found[name] = value
    return found


def check_live(reference_na, what):
    if reference_na < LIVE_FLOOR_NA:
        raise MeasureError(f"{what} puts {reference_na:.3g} nA in the ng diode, below the {LIVE_FLOOR_NA:g} nA "
                           f"of a live core, so the nodeset did not hold it in its live state")


def dc_figures(log_text):
    found = printed(log_text, DC_FIGURES)
    check_live(found["iref_na"], "the operating point")
    return found


def peak(values):
    """The greatest value."""
    if not len(values):
        raise MeasureError("no value to take a peak from")
    return max(values)


def step_bound(deck_text):
    """The count of time steps at which the deck's 'stop after' halts each run, set once before each run."""
    commands = re.findall(r"(?im)^\s*(stop\s+after\s+\d+|tran\b|reset\b)", deck_text)
    bounds, armed = set(), False
    for command in commands:
        word = command.split()[0].lower()
        if word == "stop":
            bounds.add(int(command.split()[-1]))
            armed = True
        elif word == "reset":
            armed = False
        elif not armed:
            raise MeasureError("a run of the power-up deck has no 'stop after' bound on its time steps")
    if not bounds:
        raise MeasureError("the power-up deck sets no 'stop after' bound on its time steps")
    if len(bounds) > 1:
        raise MeasureError(f"the power-up deck bounds its runs by {len(bounds)} different counts, not one")
    return bounds.pop()


def powerup_run(path, bound):
    """The ng diode's current at the end of one run and the injector's peak, from a run that started dead and ran out."""
    waveform = read_columns(path, WAVEFORM_COLUMNS)
    time = waveform["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path} has a time that does not increase")
    if len(time) >= bound:
        raise MeasureError(f"{path} holds {len(time)} points, so the run was halted at its bound of {bound} "
                           f"steps at {time[-1] * 1e6:.1f} us, short of its end")
    start_na = waveform["iref"][0] * 1e9
    if abs(start_na) >= LIVE_FLOOR_NA:
        raise MeasureError(f"{path} starts with {start_na:.3g} nA in the ng diode, so the run tests no start-up")
    return waveform["iref"][-1] * 1e9, peak(waveform["injector"]) * 1e6


def waveform_file(ramp):
    return f"bias_powerup_{ramp}.txt"


def powerup_figures(folder, log_text, bound):
    """Each run's final ng diode current as a percentage of the operating point's, and the 10 us run's injection."""
    reference_na = printed(log_text, (REFERENCE_FIGURE,))[REFERENCE_FIGURE]
    check_live(reference_na, "the reference operating point")
    found = {}
    for ramp in RAMPS:
        final_na, injection_ua = powerup_run(Path(folder) / waveform_file(ramp), bound)
        found[f"powerup_{ramp}_pct"] = 100 * final_na / reference_na
        if ramp == RAMPS[0]:
            found["injection_ua"] = injection_ua
    return found


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def compose(deck_text, header, netlist, retry=False):
    """The deck's title line, then the corner's header and the probed cell, then the rest of the deck."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise MeasureError("the deck does not open with a title line")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise MeasureError("the deck has no .end line")
    body, tail = lines[1:ends[-1]], lines[ends[-1]:]
    extra = [RETRY_OPTIONS] if retry else []
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, *extra, *tail, ""])


def deck_path(kind):
    return {"dc": DC_DECK, "powerup": POWERUP_DECK, "settle": SETTLE_DECK}[kind]


def simulate_bench(kind, folder, header, netlist, retry=False):
    """Probe the cell, put the deck together and run it in the folder."""
    folder = Path(folder)
    for output in [folder / f"bias_{kind}.log", *(folder / waveform_file(ramp) for ramp in RAMPS)]:
        output.unlink(missing_ok=True)
    probed = folder / PROBED_FILE
    probed.write_text(probed_netlist(Path(netlist).read_text(errors="replace")))
    deck = compose(deck_path(kind).read_text(), Path(header).resolve(), probed.resolve(), retry)
    simulate(folder, f"bias_{kind}", deck)


def live(kind, folder):
    """Whether the run's reference current is that of a live core; an unreadable one is left to the figures."""
    try:
        reference = printed((Path(folder) / f"bias_{kind}.log").read_text(errors="replace"), ("iref_na",))
    except (MeasureError, OSError):
        return True
    return reference["iref_na"] >= LIVE_FLOOR_NA


def fell_back(kind, folder):
    log = Path(folder) / f"bias_{kind}.log"
    return log.is_file() and FALLBACK in log.read_text(errors="replace")


def figures(kind, folder):
    log = Path(folder) / f"bias_{kind}.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing, so ngspice printed nothing for this run")
    log_text = log.read_text(errors="replace")

    # When Newton fails, ngspice steps time from a cold start and reports
    # where it stopped as the operating point. On the extracted cell with a
    # gmin of 1 fS that was 16 uA in the reference with the injector on,
    # where the converged operating point gives 1.6 nA.
    if FALLBACK in log_text:
        raise MeasureError(f"an operating point in {log.name} converged only by ngspice's transient fallback, "
                           f"so it is no DC solution")
    if kind in ("dc", "settle"):
        return dc_figures(log_text)
    return powerup_figures(folder, log_text, step_bound(deck_path(kind).read_text()))


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribbon_tally.measure.bias",
                                     description="Print the bias cell's operating-point or power-up figures.")
    parser.add_argument("kind", choices=("dc", "powerup"), help="operating points, or start-up from a ramped supply")
    parser.add_argument("--measure-only", action="store_true", help="read the outputs of an earlier run")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder:
            raise MeasureError("SIGNOFF_DIR is not set and no --folder was given, so the run folder is unknown")

        # run
        kind = arguments.kind
        if not arguments.measure_only:
            header, netlist = signoff_inputs()
            simulate_bench(arguments.kind, arguments.folder, header, netlist)
            if fell_back(arguments.kind, arguments.folder):
                print(f"bias bench: note: no operating point at the deck's gmin; run again with {RETRY_OPTIONS}",
                      file=sys.stderr)
                simulate_bench(arguments.kind, arguments.folder, header, netlist, retry=True)
            if arguments.kind == "dc" and (fell_back("dc", arguments.folder) or not live("dc", arguments.folder)):
                print("bias bench: note: no live operating point at either gmin; the cell is settled from a supply "
                      "ramp instead", file=sys.stderr)
                simulate_bench("settle", arguments.folder, header, netlist)
                kind = "settle"

        elif kind == "dc" and (Path(arguments.folder) / "bias_settle.log").is_file() and (
                fell_back("dc", arguments.folder) or not live("dc", arguments.folder)):
            kind = "settle"

        # figures
        found = figures(kind, arguments.folder)
    except MeasureError as error:
        print(f"bias bench: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
