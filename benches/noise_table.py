# ------------------------------------------------------------------
# noise_table.py: input noise at 1 kHz per OTA device
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sat  # noqa: E402
from eldgrain.sizing import ROLES  # noqa: E402

CELL      = "ota"
TIMEOUT_S = 600

INSTANCE  = re.compile(r"^onoise\.m\.xdut\.(x\w+?)\.m\w+(\.1overf)?$")
FINGER    = re.compile(r"^x(\w+?)_\d+$")
VALUE     = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)

# Extraction renumbers the devices, so each finger's role is read
# from its gate and its two diffusion nets, in either order, as the
# sizing check reads them.
DUMMY = "dummies"

DECK = """* noise_table: per-device noise of the OTA at 1 kHz
.include {header}
.include {netlist}
Vdd   vdd   0     {{vdd}}
Vcm   cm    0     {{vdd/2}}
Vin   inp   cm    dc 0 ac 1
Xdut  vdd   0     inp inn out  {cell}
Lfb   out   inn   1e9
Cfb   inn   0     1
Cl    out   0     {{cload}}
.control
noise v(out) vin lin 1 1k 1k 1
setplot noise1
print all
.endc
.end
"""


class NoiseError(Exception):
    pass


def role_map(devices: list) -> dict:
    """Instance name to role; a device of no role is a dummy."""
    keys = {(kind, gate) + tuple(sorted(diffusions)): role
            for role, (kind, gate, diffusions) in ROLES.items()}
    roles = {}
    for device in devices:
        kind = "nfet" if "nfet" in device.model else "pfet"
        roles[device.name] = keys.get((kind, device.nets[1]) + sat.diffusions(device), DUMMY)
    missing = sorted(set(ROLES) - set(roles.values()))
    if missing:
        raise NoiseError(f"no device of role {', '.join(missing)} in the netlist")
    return roles


def contributions(output: str, roles: dict = None) -> tuple:
    """Input noise, and power and flicker power of each role at the output.

    Without a role map the role is read from a schematic finger's name
    (XM4_3 is a finger of M4).
    """
    values = {}
    for key, text in VALUE.findall(output):
        try:
            values[key] = float(text)
        except ValueError:
            raise NoiseError(f"{key} = {text} is not a number") from None
    for key in ("inoise_spectrum", "onoise_spectrum"):
        if not values.get(key, 0) > 0:
            raise NoiseError(f"the run printed no positive {key}")
    power, flicker = defaultdict(float), defaultdict(float)
    for key, value in values.items():
        match = INSTANCE.match(key)
        if not match:
            continue
        instance = match.group(1)
        if roles is not None:
            if instance not in roles:
                raise NoiseError(f"{key} names no device of the netlist")
            role = roles[instance]
        else:
            finger = FINGER.match(instance)
            if not finger:
                raise NoiseError(f"{key} names no schematic finger")
            role = finger.group(1)
        target = flicker if match.group(2) else power
        target[role] += value * value
    if not power:
        raise NoiseError("the run printed no device contribution")
    return values["inoise_spectrum"], values["onoise_spectrum"], dict(power), dict(flicker)


def table(inoise: float, onoise: float, power: dict, flicker: dict) -> str:
    """Each role input-referred in nV/rtHz, largest first."""
    gain = onoise / inoise
    total = sum(power.values())
    # the roles must add up to the simulator's own total
    if not math.isclose(math.sqrt(total), onoise, rel_tol=1e-3):
        raise NoiseError(f"device contributions give {math.sqrt(total):.4g} V/rtHz "
                         f"against onoise {onoise:.4g}")
    lines = [f"total_nv = {1e9 * inoise:.3f}"]
    for role, value in sorted(power.items(), key=lambda item: -item[1]):
        if value <= 0:
            continue
        name = role.lower()
        lines.append(f"{name}_nv = {1e9 * math.sqrt(value) / gain:.3f}")
        lines.append(f"{name}_share_pct = {100 * value / total:.2f}")
        lines.append(f"{name}_flicker_pct = {100 * flicker.get(role, 0) / value:.2f}")
    return "\n".join(lines) + "\n"


def main() -> int:
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise NoiseError(f"{', '.join(missing)} not set")
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if not re.search(rf"^\.subckt\s+{CELL}\b", netlist.read_text(), re.MULTILINE | re.IGNORECASE):
            raise NoiseError(f"{netlist} has no subcircuit {CELL}")
        folder = Path(os.environ["SIGNOFF_DIR"])
        deck = folder / "noise_table.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, cell=CELL))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = result.stdout + result.stderr
        (folder / "noise_table.log").write_text(output)
        if result.returncode != 0 or re.search(r"^Error", output, re.MULTILINE):
            raise NoiseError(f"ngspice failed, see {folder / 'noise_table.log'}")
        roles = role_map(sat.read_devices(netlist))
        sys.stdout.write(table(*contributions(output, roles)))
        return 0
    except (NoiseError, sat.SatError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise_table: ERROR {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
