# ------------------------------------------------------------------
# sat.py: saturation count of every MOS device of the OTA
# ------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from eldgrain.sizing import (GROUND, SizingError, file_lines, finite_number, in_order,
                             series_chains, words)

MARGIN_V        = 0.025     # VDS past VDSAT, one kT/q at 27 C
CUTOFF_FRACTION = 0.01      # of the supply current, R2 and R13
CELL            = "ota"
PORTS           = "vdd 0 inp out out"     # VDD VSS INP INN OUT, follower
TIMEOUT_S       = 600


class SatError(Exception):
    pass


@dataclass
class Device:
    name:    str
    model:   str
    nets:    tuple          # drain, gate, source, bulk
    series:  tuple = ()     # a stack's fingers, in order along it


@dataclass
class Verdict:
    name:      str
    margin_v:  float        # |VDS| - |VDSAT| - MARGIN_V
    current:   float        # |ID|, A
    state:     str          # saturated, triode or cut off


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------
def logical_lines(text: str) -> list:
    lines = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("+"):
            if not lines:
                raise SatError(f"line {number}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def utf8_text(data: bytes, source: str) -> str:
    """DATA in lines as the sizing check reads them; a byte that is not
    UTF-8 stops the bench."""
    try:
        return "\n".join(file_lines(data, source))
    except SizingError as error:
        raise SatError(str(error)) from None


def read_cell(path: Path, cell: str = CELL) -> tuple:
    """MOS fingers of the cell's subcircuit in netlist order, and the nets
    that its ports and its other cards tie."""
    path = Path(path)
    if not path.is_file():
        raise SatError(f"no netlist at {path}")
    inside, found, devices, tied = False, False, [], set(GROUND)
    for number, line in logical_lines(utf8_text(path.read_bytes(), str(path))):
        fields = words(line)
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".global":
            tied.update(field.lower() for field in fields[1:])
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside, found = True, True
            tied.update(field.lower() for field in fields[2:] if "=" not in field)
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if not inside or keyword[0] == "c":
            continue
        positional = []
        for field in fields:
            if "=" in field:
                break
            positional.append(field)
        if keyword[0] != "x":
            # an R card or any other: each of its fields may be a net
            tied.update(field.lower() for field in positional[1:])
            continue
        model, nets = positional[-1].lower(), positional[1:-1]
        if "fet" in model:
            if len(nets) != 4:
                raise SatError(f"{path}:{number}: MOS instance does not parse: {line.strip()}")
            devices.append(Device(fields[0].lower(), model, tuple(net.lower() for net in nets)))
        elif re.search(r"__(res|cap)_", model) and nets:
            tied.update(net.lower() for net in nets)
        else:
            # a subcircuit of our own inside the cell would hide devices
            raise SatError(f"{path}:{number}: {model} is neither a MOS device nor a passive")
    if not found:
        raise SatError(f"{path} has no subcircuit {cell}")
    if inside:
        raise SatError(f"{path}: subcircuit {cell} has no .ends")
    if not devices:
        raise SatError(f"{path}: subcircuit {cell} holds no MOS device")
    return devices, tied


def read_devices(path: Path, cell: str = CELL) -> list:
    """MOS instances of the cell's subcircuit, in netlist order."""
    return read_cell(path, cell)[0]


# ------------------------------------------------------------------
# Series stacks
# ------------------------------------------------------------------
# A longer device than the kit's models reach is drawn as fingers in
# series, found as the sizing check finds them. Fingers of one model,
# one gate and one bulk along a chain are one device; any other chain
# is judged finger by finger, where its source-end finger fails.
def stacks(devices: list, tied: set) -> list:
    """The devices in netlist order, each series stack as one device."""
    try:
        chains = series_chains(devices, tied)
    except SizingError as error:
        raise SatError(str(error)) from None
    merged = {}
    for chain, nets in chains:
        first = chain[0]
        if any((finger.model, finger.nets[1], finger.nets[3])
               != (first.model, first.nets[1], first.nets[3]) for finger in chain):
            continue
        stack = Device("+".join(finger.name for finger in chain), first.model,
                       (nets[0], first.nets[1], nets[-1], first.nets[3]), tuple(chain))
        merged.update({id(finger): stack for finger in chain})
    return in_order(devices, merged)


def fingers(units: list) -> list:
    """Every finger of the units, each stack's in order along it."""
    return [finger for unit in units for finger in (unit.series or (unit,))]


def split_dummies(devices: list) -> tuple:
    """Devices to judge, and the count of fingers whose device's drain
    and source are one net."""
    judged = [device for device in devices if device.nets[0] != device.nets[2]]
    return judged, len(fingers(devices)) - len(fingers(judged))


# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------
def probe(device: Device, parameter: str) -> str:
    return f"@m.xdut.{device.name}.m{device.model}[{parameter}]"


def write_deck(header: str, netlist: str, devices: list, folder: Path, cell: str = CELL) -> Path:
    lines = ["* sat: operating point of every MOS device",
             f".include {header}", f".include {netlist}",
             "Vdd   vdd   0   {vdd}",
             "Vcm   inp   0   {vdd/2}",
             f"Xdut  {PORTS}  {cell}",
             "Cl    out   0   {cload}",
             ".control", "op",
             "let idd = -i(vdd)", "print idd"]
    for device in fingers(devices):
        lines.append("print " + " ".join(probe(device, parameter)
                                         for parameter in ("vds", "vdsat", "id")))
    lines += [".endc", ".end"]
    deck = folder / "sat_run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# one printed value a line; a field never runs on to the next line
VALUE = re.compile(r"^(\S+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)


def printed_number(key: str, value: str) -> float:
    # float() reads nan and inf, which would judge as saturated, and
    # Arabic-Indic digits and 5_0, which ngspice never prints
    try:
        return finite_number(value)
    except ValueError as reason:
        raise SatError(f"value {value} of {key} {reason}") from None


def read_values(output: str, devices: list) -> tuple:
    """Supply current and (vds, vdsat, id) of each finger."""
    printed = {}
    for key, value in VALUE.findall(output):
        number = printed_number(key, value)
        if key.lower() in printed:
            raise SatError(f"the run printed {key} twice")
        printed[key.lower()] = number
    if "idd" not in printed:
        raise SatError("the run printed no supply current")
    values = {}
    for device in fingers(devices):
        keys = [probe(device, parameter).lower() for parameter in ("vds", "vdsat", "id")]
        missing = [key for key in keys if key not in printed]
        if missing:
            raise SatError(f"the run printed no {', '.join(missing)}")
        values[device.name] = tuple(printed[key] for key in keys)
    return printed["idd"], values


def stack_values(values: dict, units: list) -> dict:
    """(vds, vdsat, id) of each device, a stack's from its drain-end finger.

    A stack is saturated where its finger at the drain end is, and that
    finger has the greatest |VDS| - |VDSAT|: the source-end finger of a
    uniform stack sees a small share of the voltage in weak and strong
    inversion alike, about UT ln 2 for two halves in weak inversion.
    """
    chosen = {}
    for unit in units:
        names = [finger.name for finger in unit.series] or [unit.name]
        best = max(names, key=lambda name: abs(values[name][0]) - abs(values[name][1]))
        chosen[unit.name] = values[best]
    return chosen


def diffusions(device: Device) -> tuple:
    # extraction writes either diffusion first
    return tuple(sorted((device.nets[0], device.nets[2])))


def parallel_groups(devices: list) -> dict:
    """Fingers on the same gate and the same two diffusions form one device."""
    return {device.name: (device.model, device.nets[1]) + diffusions(device)
            for device in devices}


def judge(values: dict, idd: float, margin: float = MARGIN_V, groups: dict = None) -> list:
    """One verdict a device, a finger or a stack; cut-off is judged by
    current alone.

    A device drawn as many fingers carries its current in parallel, so
    the cut-off rule reads the current of the whole device, as LVS
    merges parallel fingers. Eight input fingers at 1.5 % each are a
    device at 12 % of the supply current, not eight cut-off devices.
    """
    if not idd > 0:
        raise SatError(f"supply current {idd} A is not positive")
    groups = groups or {name: name for name in values}
    totals = {}
    for name, (_, _, current) in values.items():
        totals[groups[name]] = totals.get(groups[name], 0.0) + abs(current)
    verdicts = []
    for name, (vds, vdsat, current) in values.items():
        excess = abs(vds) - abs(vdsat) - margin
        if totals[groups[name]] < CUTOFF_FRACTION * idd:
            state = "cut off"
        elif excess < 0:
            state = "triode"
        else:
            state = "saturated"
        verdicts.append(Verdict(name, excess, abs(current), state))
    return verdicts


def worst(verdicts: list) -> Verdict:
    # a cut-off device is worse than any conducting one
    return min(verdicts, key=lambda verdict: (verdict.state != "cut off", verdict.margin_v))


# ------------------------------------------------------------------
# Tails
# ------------------------------------------------------------------
# A tail is found by structure, not by name: the device of the input
# pair's kind with one diffusion on the pair's common source and the
# other on a supply port. Extraction keeps the port names only, and
# writes drain and source in either order.
INPUTS   = ("inp", "inn")
SUPPLIES = {"nfet": "vss", "pfet": "vdd"}


def tail_devices(devices: list, kind: str) -> list:
    fingers = [set(diffusions(device)) for device in devices
               if kind in device.model and device.nets[1] in INPUTS]
    common = set.intersection(*fingers) if fingers else set()
    if len(common) != 1:
        raise SatError(f"the {kind} input pair has {len(common)} nets common to all its "
                       f"fingers, expected one")
    common = common.pop()
    tails = [device.name for device in devices
             if kind in device.model and set(diffusions(device)) == {common, SUPPLIES[kind]}]
    if not tails:
        raise SatError(f"no {kind} tail from {common} to {SUPPLIES[kind]}")
    return tails


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
def report(verdicts: list, dummies: int, tails: dict = None) -> str:
    failing = [verdict for verdict in verdicts if verdict.state != "saturated"]
    binding = worst(verdicts)
    lines = [f"* {verdict.name} {verdict.state}, margin {1e3 * verdict.margin_v:.1f} mV, "
             f"id {verdict.current:.3e} A" for verdict in failing]
    lines += [f"* worst {binding.name} ({binding.state})",
              f"unsaturated = {len(failing)}",
              f"dummies = {dummies}",
              f"worst_margin_mv = {1e3 * binding.margin_v:.3f}"]
    by_name = {verdict.name: verdict for verdict in verdicts}
    for label, names in (tails or {}).items():
        margin = min(by_name[name].margin_v for name in names)
        lines.append(f"{label}_margin_mv = {1e3 * margin:.3f}")
    return "\n".join(lines) + "\n"


def run(netlist: Path, header: Path, folder: Path, cell: str = CELL) -> str:
    judged, dummies = split_dummies(stacks(*read_cell(netlist, cell)))
    if not judged:
        raise SatError(f"{netlist}: every MOS device is a dummy")
    deck = write_deck(str(header), str(netlist), judged, folder, cell)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            timeout=TIMEOUT_S, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = folder / "sat_run.log"
    log.write_bytes(result.stdout + result.stderr)
    output = utf8_text(result.stdout + result.stderr, str(log))
    if result.returncode != 0 or re.search(r"^(Error|.*error:)", output, re.MULTILINE | re.IGNORECASE):
        raise SatError(f"ngspice failed, see {log}")
    idd, values = read_values(output, judged)
    tails = {"tail_n": tail_devices(judged, "nfet"), "tail_p": tail_devices(judged, "pfet")}
    return report(judge(stack_values(values, judged), idd, groups=parallel_groups(judged)),
                  dummies, tails)


def main(argv: list = None) -> int:
    parser = argparse.ArgumentParser(prog="benches/sat.py")
    parser.add_argument("--cell", default=CELL, help="the subcircuit to judge")
    arguments = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SatError(f"{', '.join(missing)} not set")
        sys.stdout.write(run(Path(os.environ["SIGNOFF_NETLIST"]),
                             Path(os.environ["SIGNOFF_HEADER"]),
                             Path(os.environ["SIGNOFF_DIR"]), arguments.cell.lower()))
        return 0
    except (SatError, subprocess.TimeoutExpired, OSError) as error:
        print(f"sat: ERROR {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
