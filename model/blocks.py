"""Block simulations that feed the model, run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import phases

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

_FAILED = re.compile(r"(?im)^\s*(error\b(?!\s*=)|.*timestep too small|.*simulation\(s\) aborted|.*failed!)")
_FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class BlockError(RuntimeError):
    pass


def _subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _inline(path, given, seen=None, phases_folder=None):
    """A deck's text with its includes read in, less the subcircuits that the netlist gives.

    The clock phases of the integrator benches are written for each corner, so an include
    ending in _phases.inc is read from phases_folder.
    """
    seen = set() if seen is None else seen
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        include = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if include:
            if include[1].endswith("_phases.inc"):
                if phases_folder is None:
                    raise BlockError(f"{path.name} needs the corner's clock phases ({include[1]}), and none were written")
                target = (Path(phases_folder) / Path(include[1]).name).resolve()
            else:
                target = (path.parent / include[1]).resolve()
            if not target.is_file():
                raise BlockError(f"{path.name} includes {include[1]}, which is not there ({target})")
            if target not in seen:
                seen.add(target)
                lines += _inline(target, given, seen, phases_folder)
            continue
        start = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if start and start[1].lower() in given:
            skipping = True
        if not skipping:
            lines.append(line)
        if skipping and re.match(r"(?i)^\s*\.ends\b", line):
            skipping = False
    return lines


def deck_text(deck, header, netlist, control="", phases_folder=None):
    """The deck as signoff would run it: header, the bench's cells, the deck's body and the corner's parameters last."""
    header_text = Path(header).read_text()
    given = _subcircuits(Path(netlist).read_text())
    body = _inline(Path(deck), given, phases_folder=phases_folder)
    title, body = body[0], [line for line in body[1:] if not re.match(r"(?i)^\s*\.end\s*$", line)]
    parameters = [line for line in header_text.splitlines() if line.lower().startswith(".param")]
    cells = [f'.include "{STANDARD_CELLS}"'] if re.search(r"(?im)^x.*\bsg13g2_\w+", "\n".join(body)) else []
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *cells, *body, *parameters, control, ".end", ""])


def run_deck(deck, folder, name, header, netlist, control="", minutes=30, timing=None):
    """Run one deck in its own folder and return its printed figures and the folder.

    With a corner's timing, the integrator benches' phase files are written into that folder first.
    """
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    if timing is not None:
        phases.write_benches(work, timing)
    (work / "run.sp").write_text(deck_text(deck, header, netlist, control, phases_folder=work if timing else None))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    failed = _FAILED.findall(log)
    if done.returncode != 0 or failed:
        raise BlockError(f"{name}: ngspice failed ({done.returncode}, {failed[:2]}); see {work}/run.log")
    if "Doing analysis at TEMP" not in log:
        raise BlockError(f"{name}: ngspice ran no analysis; see {work}/run.log")
    return {key.lower(): float(value) for key, value in _FIGURE.findall(log)}, work


def _table(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path} holds no finite data")
    return data


@dataclass
class Blocks:
    """What the transistors say at one corner."""

    temperature: float
    cs1: float
    cd1: float
    ci1: float
    cg: float
    cs2: float
    cd2: float
    ci2: float
    ota1_gain_curve: np.ndarray
    ota2_gain_curve: np.ndarray
    ota1_ugf: float
    ota2_ugf: float
    cs1_noise: np.ndarray
    cs2_noise: np.ndarray
    slew_rate: float = float("nan")
    settle_tau: float = float("nan")
    settle_error_uv: float = float("nan")
    chop_leak: float = float("nan")
    chop_alternating: float = float("nan")
    comparator_offset: float = float("nan")
    comparator_hysteresis: float = float("nan")
    settle_time: float = float("nan")


def _capacitors(folder, header, netlist):
    """cap_cmim of integ1's and integ2's sizes at the corner, each read as charge over swing in an AC run."""
    unit1 = re.search(r"(?ims)^\.subckt integ1_unit .*?cap_cmim\s+w=(\S+)\s+l=(\S+)", (SPICE / "integ1.spice").read_text())
    unit2 = re.search(r"(?ims)^\.subckt integ2_unit .*?cap_cmim\s+w=(\S+)\s+l=(\S+)", (SPICE / "integ2.spice").read_text())
    cg = re.search(r"(?im)^XCG\w*\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", (SPICE / "integ1.spice").read_text())
    cd2 = re.search(r"(?im)^XCD2\w*\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", (SPICE / "integ2.spice").read_text())
    if not all((unit1, unit2, cg, cd2)):
        raise BlockError("a capacitor size was not found in spice/integ1.spice or spice/integ2.spice")
    sizes = {"unit1": unit1, "unit2": unit2, "cg": cg, "cd2": cd2}
    deck = Path(folder) / "capacitors.sp"
    lines = ["capacitors: cap_cmim sizes of the integrators at the corner"]
    for name, size in sizes.items():
        lines += [f"V{name} {name} 0 dc 0 ac 1", f"X{name} {name} 0 cap_cmim w={size[1]} l={size[2]}"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    lines += [f"let c_{name} = mag(i(v{name}))/(2*pi*1meg)" for name in sizes]
    lines += [f'echo "c_{name} = $&c_{name}"' for name in sizes]
    lines += [".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    figures, _ = run_deck(deck, folder, "capacitors", header, netlist)
    return {name: figures[f"c_{name}"] for name in sizes}


def _units(name, pattern):
    """How many units a capacitor of integ1 or integ2 is made of, counted in the schematic."""
    text = (SPICE / f"{name}.spice").read_text()
    return len(re.findall(pattern, text))


def _settling(path):
    """Slew rate and the time constant of the tail, from x1 of the step cycle."""
    data = _table(path)
    time, x1 = data[:, 0], data[:, 1]
    step_start = time[0]
    final = x1[-1]
    slope = np.abs(np.gradient(x1, time))
    error = np.abs(x1 - final)
    early = np.interp(step_start + 40e-9, time, error)
    late = np.interp(step_start + 80e-9, time, error)
    if not early > late > 0:
        raise BlockError(f"the step's tail does not decay ({early:.3g} V at 40 ns, {late:.3g} V at 80 ns)")
    return float(slope.max()), float(40e-9 / np.log(early / late))


def _environment(header, netlist, temperature):
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    temperature = float(temperature if temperature is not None else os.environ["SIGNOFF_TEMP"])
    return header, netlist, temperature


def _check(name, figures, keys):
    if missing := [key for key in keys if key not in figures]:
        raise BlockError(f"{name} printed no {', '.join(missing)}")


def simulate_noise(folder, header=None, netlist=None, temperature=None):
    """The block simulations that the noise estimate needs: capacitors, and loops for the ph2
    noise across Cs1 and Cs2, the loops' crossovers and the DC gain curves."""
    header, netlist, temperature = _environment(header, netlist, temperature)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    capacitors = _capacitors(folder, header, netlist)
    cs1 = _units("integ1", r"(?im)^XCS1P\d+\s") * capacitors["unit1"]
    cd1 = _units("integ1", r"(?im)^XCDP\d+\s") * capacitors["unit1"]
    ci1 = _units("integ1", r"(?im)^XCI1P\d+\s") * capacitors["unit1"]
    ci2 = _units("integ2", r"(?im)^XCI2P\d+\s") * capacitors["unit2"]
    cs2 = _units("integ2", r"(?im)^XCS2P\d*\s") * capacitors["unit2"]
    if not (cs1 and ci1 and ci2 and cs2):
        raise BlockError("no capacitor units counted in spice/integ1.spice or spice/integ2.spice")

    loops, loops_folder = run_deck(BENCHES / "loops.sp", folder, "loops", header, netlist)
    _check("loops", loops, ("ota1_ugf_mhz", "ota2_ugf_mhz"))
    gains = _table(loops_folder / "loops_dcgain.dat")
    return Blocks(
        temperature=temperature,
        cs1=cs1, cd1=cd1, ci1=ci1, cg=capacitors["cg"], cs2=cs2, cd2=capacitors["cd2"], ci2=ci2,
        ota1_gain_curve=gains[:, [1, 2]], ota2_gain_curve=gains[:, [3, 4]],
        ota1_ugf=loops["ota1_ugf_mhz"] * 1e6, ota2_ugf=loops["ota2_ugf_mhz"] * 1e6,
        cs1_noise=_table(loops_folder / "loops_noise.dat")[:, :2],
        cs2_noise=_table(loops_folder / "loops_noise2.dat")[:, :2],
    )


def simulate(folder, header=None, netlist=None, temperature=None, corner=None):
    """Every block simulation at the corner of $SIGNOFF_HEADER, in subfolders of folder."""
    header, netlist, temperature = _environment(header, netlist, temperature)
    try:
        timing = phases.timing(corner or os.environ["SIGNOFF_CORNER"])
    except phases.TimingError as error:
        raise BlockError(str(error)) from None
    folder = Path(folder)
    found = simulate_noise(folder, header, netlist, temperature)
    found.settle_time = timing.ph2_window

    # the step's x1 from the DAC switches closing to the hold read, and the chopper error; the control
    # block runs the deck's .tran and quits, since ngspice -b would otherwise run it a second time
    step = ".control\nrun\nlet x1 = v(X1P)-v(X1N)\nlinearize x1\nset wr_singlescale\n" \
           "wrdata settle_step.dat x1\nquit\n.endc"
    settle, settle_folder = run_deck(BENCHES / "settle.sp", folder, "settle", header, netlist, step, timing=timing)
    _check("settle", settle, ("error_uv", "chop_leak", "chop_alternating"))
    step_data = _table(settle_folder / "settle_step.dat")
    start = timing.settle_step_start
    window = (step_data[:, 0] >= start) & (step_data[:, 0] <= phases.SETTLE_HOLD)
    np.savetxt(settle_folder / "step_window.dat", step_data[window], header="time x1")
    found.slew_rate, found.settle_tau = _settling(settle_folder / "step_window.dat")
    found.settle_error_uv = settle["error_uv"]
    found.chop_leak, found.chop_alternating = settle["chop_leak"], settle["chop_alternating"]

    comparator, _ = run_deck(BENCHES / "comparator_decision.sp", folder, "comparator", header, netlist)
    _check("comparator_decision", comparator, ("offset_mv", "hysteresis_mv"))
    found.comparator_offset = comparator["offset_mv"] * 1e-3
    found.comparator_hysteresis = comparator["hysteresis_mv"] * 1e-3
    return found
