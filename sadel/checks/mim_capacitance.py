"""Measure the capacitance between the two ports of a MIM cell with ngspice."""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

FREQUENCY_HZ = 1e6
TIMEOUT_S = 120
CORNER = "tt"
FIGURE = "capacitance_ff"
VALUE = re.compile(rf"^\s*{FIGURE}\s*=\s*(\S+)\s*$", re.MULTILINE)


class MeasurementError(RuntimeError):
    pass


def kit_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise MeasurementError(f"kit models {library} not found (check PDK_ROOT)")
    return library


def subckt_ports(netlist, cell):
    if not netlist.is_file():
        raise MeasurementError(f"netlist {netlist} does not exist")

    # join continuation lines
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        return ports
    raise MeasurementError(f"netlist {netlist} has no .subckt {cell}")


def write_deck(netlist, cell, folder, drive=None, sense=None):
    ports = subckt_ports(netlist, cell)
    if drive is None and sense is None:
        if len(ports) != 2:
            raise MeasurementError(
                f".subckt {cell} in {netlist} has {len(ports)} ports, expected the two plates; "
                "name the driven and sensed ports of a larger one")
        drive, sense = ports
    for role, port in (("driven", drive), ("sensed", sense)):
        if port not in ports:
            raise MeasurementError(f"the {role} port {port!r} is not a port of {cell} "
                                   f"({' '.join(ports)})")
    if drive == sense:
        raise MeasurementError(f"the driven and sensed ports are both {drive}")
    nodes = ["drive" if port == drive else "sense" if port == sense else "0" for port in ports]

    deck = folder / f"{cell}.sp"
    deck.write_text(
        f"* capacitance of {cell} from {drive} to {sense}, its other ports at 0 V\n"
        f".lib {kit_library()} {CORNER}\n"
        f".include {netlist.resolve()}\n"
        f"xdut {' '.join(nodes)} {cell}\n"
        "vdrive drive 0 dc 0 ac 1\n"
        "vsense sense 0 dc 0\n"
        "\n"
        ".control\n"
        "set num_threads=1\n"
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}\n"
        f"let {FIGURE} = imag(i(vsense)) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15\n"
        f"print {FIGURE}\n"
        ".endc\n"
        ".end\n")
    return deck


def run_ngspice(deck, timeout):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasurementError("ngspice is not on PATH")

    # ngspice runs in its own session so that a time-out kills every process
    # it started, and communicate() is not left waiting on their pipes
    process = subprocess.Popen([ngspice, "-b", deck.name], cwd=deck.parent,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired as error:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise MeasurementError(f"ngspice did not finish {deck} within {timeout} s") from error

    log = deck.with_suffix(".log")
    log.write_text(output)
    if process.returncode != 0:
        raise MeasurementError(f"ngspice exited with {process.returncode} on {deck}, see {log}")
    return output, log


def parse(output, log):
    values = VALUE.findall(output)
    if len(values) != 1:
        raise MeasurementError(f"expected one '{FIGURE} = ...' line in {log}, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"cannot read {FIGURE} = {values[0]!r} in {log}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{FIGURE} = {values[0]} in {log} is not a positive capacitance")
    return value


def measure(netlist, cell, folder, timeout=TIMEOUT_S, drive=None, sense=None):
    """Capacitance in fF between two ports of `cell`.

    `drive` is driven and the current is read in `sense`, held at 0 V with every
    other port, so no port's capacitance to the substrate or to a third net counts.
    A cell of two ports may leave both unnamed, and its first port is driven.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(Path(netlist), cell, folder, drive, sense)
    output, log = run_ngspice(deck, timeout)
    return parse(output, log)


def within(measured, stated, percent):
    if not stated > 0:
        raise ValueError(f"stated capacitance {stated} fF must be positive")
    return abs(measured / stated - 1) <= percent / 100


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="exits 1 when the measurement is outside the limit and 2 when it fails")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--stated", type=float, required=True, help="stated capacitance in fF")
    parser.add_argument("--percent", type=float, default=3.0)
    parser.add_argument("--drive", help="the driven port (default: the first of two)")
    parser.add_argument("--sense", help="the sensed port (default: the second of two)")
    parser.add_argument("--run", type=Path, help="run folder (default: a new one under build/)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds")
    args = parser.parse_args(argv)

    if not args.stated > 0:
        print(f"error: stated capacitance {args.stated} fF must be positive", file=sys.stderr)
        return 2
    folder = args.run
    if folder is None:
        parent = Path("build/mim_capacitance")
        parent.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{args.cell}.", dir=parent))

    try:
        measured = measure(args.netlist, args.cell, folder, args.timeout, args.drive, args.sense)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"measured_ff = {measured:.4f}")
    print(f"stated_ff = {args.stated:.4f}")
    print(f"error_pct = {(measured / args.stated - 1) * 100:+.3f}")
    return 0 if within(measured, args.stated, args.percent) else 1


if __name__ == "__main__":
    sys.exit(main())
