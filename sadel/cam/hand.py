"""Hand figures of the CAM array's search from the capacitances of an extracted netlist:
the match line's fall under one compare stack, and the energy of a search that misses
every word after the opposite extreme key, each against the search bench's waveforms."""

import argparse
import re
import sys
from pathlib import Path

from ..neuron.measure import MeasurementError
from . import circuit, gate, measure, patterns

# the kit's tt values (sky130_fd_pr__{n,p}fet_g5v0d10v5__tt.pm3.spice): oxide in m, overlap
# and sidewall junction in F/m, bottom junction in F/m2
MODELS = {
    circuit.NFET: {"toxe": 11.6e-9, "cgdo": 2.7547e-10, "cj": 8.4699e-4, "mj": 0.295, "pb": 0.72468,
                   "cjsw": 8.6431e-11, "mjsw": 0.037586, "pbsw": 0.29067},
    circuit.PFET: {"toxe": 11.75e-9, "cgdo": 1.9417e-10, "cj": 7.7935e-4, "mj": 0.33956, "pb": 0.6587,
                   "cjsw": 9.9605e-11, "mjsw": 0.24676, "pbsw": 1.0},
}
EPSILON_OX = 3.9 * 8.854e-12

# the match line's fall, as shares of vdd
FALL = (0.9, 0.5)
# the hand figures leave out the sense inverter's input as it switches and the search line's
# rise (the fall), and the gates' crowbar currents (the energy), all of which make them low
BAND = (0.6, 1.25)


def junction_factor(swing, grading, built_in):
    """A junction's charge over a reverse swing from 0 V, as a share of its zero-bias capacitance."""
    return built_in / (swing * (1 - grading)) * ((1 + swing / built_in) ** (1 - grading) - 1)


def number_on(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"line {line}: {text!r} is not a number") from None


class Netlist:
    def __init__(self, text):
        self.devices, self.wiring = [], {}
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or line.startswith(("*", ".")):
                continue
            if words[0][0] in "Cc":
                if len(words) != 4:
                    raise MeasurementError(f"line {number}: a capacitor needs two nets and a value: {line}")
                value = number_on(words[3], number)
                for net in words[1:3]:
                    self.wiring[net] = self.wiring.get(net, 0.0) + value
            elif words[0][0] in "Xx":
                params = dict(word.split("=", 1) for word in words if "=" in word)
                names = [word for word in words[1:] if "=" not in word]
                if len(names) != 5 or names[4] not in MODELS or not {"w", "l", "ad", "pd", "as", "ps"} <= set(params):
                    raise MeasurementError(f"line {number}: not a kit transistor with its areas: {line}")
                self.devices.append((names[4], names[:4], {key: number_on(params[key], number) for key in
                                                           ("w", "l", "ad", "pd", "as", "ps")}))
            else:
                raise MeasurementError(f"line {number}: unread: {line}")
        if not self.devices:
            raise MeasurementError("the netlist holds no transistor")

    def capacitance(self, net, vdd):
        """Wiring, gate and junction capacitance of a net in F, the junctions over a swing of vdd."""
        if net not in self.wiring and not any(net in nets for _, nets, _ in self.devices):
            raise MeasurementError(f"net {net} is not in the netlist")
        total = self.wiring.get(net, 0.0)
        for model, (drain, gate, source, _), size in self.devices:
            values = MODELS[model]
            width, length = size["w"] * 1e-6, size["l"] * 1e-6
            if gate == net:
                total += EPSILON_OX / values["toxe"] * width * length + 2 * values["cgdo"] * width
            for side, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if side == net:
                    total += values["cj"] * size[area] * 1e-12 * junction_factor(vdd, values["mj"], values["pb"])
                    total += values["cjsw"] * size[perimeter] * 1e-6 * junction_factor(vdd, values["mjsw"],
                                                                                        values["pbsw"])
        return total

    def keeper_channel(self, net, gate):
        """Half the channel of every device between `net` and a rail that `gate` holds on, the
        share of its inverted channel that moves with `net`."""
        total = 0.0
        for model, (drain, gate_net, source, _), size in self.devices:
            if gate_net == gate and net in (drain, source):
                total += EPSILON_OX / MODELS[model]["toxe"] * size["w"] * size["l"] * 1e-12 / 2
        return total


def swinging_nets(words, bits):
    """The nets that vdd charges in an all-miss search after the opposite extreme key: every
    match line, sense output and match output, in every column the search line that rises,
    the NAND output that rises while se is low and sdb, in the worse of the two orders, and
    in the gate every NAND output of the tree and its inverter, the any-match and latb."""
    nets = [f"{name}{word}" for word in range(words) for name in ("ml", "mlb", "match")]
    for bit in range(bits):
        nets += [f"slb{bit}", f"xcolumn_{bit}_sl_n", f"xcolumn_{bit}_sdb"]
    for node, _ in gate.tree(words)[:-1]:
        nets += [f"xgate_{node}", f"xgate_{node}_b"]
    return nets + ["xgate_any", "xgate_latb"]


def energy(netlist, words, bits, vdd):
    return vdd ** 2 * sum(netlist.capacitance(net, vdd) for net in swinging_nets(words, bits))


def stack_current(keeper_log):
    found = re.findall(r"^stack_ua\s*=\s*(\S+)", keeper_log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"the keeper log gives {len(found)} stack currents")
    return float(found[0]) * 1e-6


def fall_time(netlist, current, vdd):
    """The match line's fall through FALL under one stack's current at vdd/2, with the keeper's
    channel, which mlb holds on while the line falls."""
    load = netlist.capacitance("ml0", vdd) + netlist.keeper_channel("ml0", "mlb0")
    return load * (FALL[0] - FALL[1]) * vdd / current


def measured(folder, block=patterns.ARRAY):
    """ml0's fall through FALL in every search in which word 0 misses in one bit alone, and
    the costlier all-miss search's energy, from the search bench's waveforms."""
    cycles = patterns.search_schedule(block)
    wave = measure.load(folder, "search", block.search_vectors, cycles)
    time, line = wave["time"], wave["v(xdut.ml0)"]
    vdd = wave["v(vdd)"][0]
    falls = []
    for cycle, memory in patterns.stored_at_searches(cycles, block):
        if bin(memory[0] ^ cycle.data).count("1") != 1:
            continue
        start, stop = measure.at(cycle, block.search_precharge_ns[1], cycle.length)
        moments = []
        for share in FALL:
            found = [moment for moment in measure.crossings(time, line, share * vdd, rising=False)
                     if start <= moment <= stop]
            if not found:
                raise MeasurementError(f"ml0 does not fall through {share:g} vdd in the search at {cycle.start} ns")
            moments.append(found[0])
        falls.append(moments[1] - moments[0])
    if not falls:
        raise MeasurementError("no search misses word 0 in one bit")
    searches = [cycle for cycle in cycles if cycle.kind == "search"]
    return falls, measure.extreme_energies(wave, searches, block)


def within(ratio):
    return BAND[0] <= ratio <= BAND[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sadel.cam.hand", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("keeper_log", type=Path)
    parser.add_argument("search_dir", type=Path)
    parser.add_argument("--vdd", type=float, default=3.3)
    args = parser.parse_args(argv)
    block = patterns.ARRAY
    try:
        netlist = Netlist(args.netlist.read_text())
        current = stack_current(args.keeper_log.read_text())
        falls, energy_measured = measured(args.search_dir, block)
        hand_fall = fall_time(netlist, current, args.vdd)
        hand_energy = energy(netlist, block.words, block.bits, args.vdd)
    except (OSError, MeasurementError) as error:
        print(f"python -m sadel.cam.hand: {error}", file=sys.stderr)
        return 1
    mean_fall = sum(falls) / len(falls)
    ratios = {"fall": hand_fall / mean_fall, "energy": hand_energy / energy_measured}
    print(f"ml0_capacitance_ff = {netlist.capacitance('ml0', args.vdd) * 1e15:.4g}")
    print(f"keeper_channel_ff = {netlist.keeper_channel('ml0', 'mlb0') * 1e15:.4g}")
    print(f"stack_ua = {current * 1e6:.4g}")
    print(f"fall_hand_ns = {hand_fall * 1e9:.4g}")
    print(f"fall_mean_ns = {mean_fall * 1e9:.4g} over {len(falls)} searches, "
          f"{min(falls) * 1e9:.4g} to {max(falls) * 1e9:.4g}")
    print(f"energy_hand_pj = {hand_energy * 1e12:.4g}")
    print(f"energy_measured_pj = {energy_measured * 1e12:.4g}")
    for name, ratio in ratios.items():
        print(f"{name}_ratio = {ratio:.3f} ({'within' if within(ratio) else 'outside'} {BAND[0]} to {BAND[1]})")
    return 0 if all(within(ratio) for ratio in ratios.values()) else 1

if __name__ == "__main__":
    sys.exit(main())
