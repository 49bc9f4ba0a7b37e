#!/usr/bin/env python3
"""Write benches/losses_save.sp and benches/losses_let.sp, the loss groups of the power stage.

The switches are counted by what they dissipate: the channel current times the drain-source
voltage, summed over the cells of each switch's array. PSP reports the channel current along the
direction in which it flows, never below zero, so the drain-to-source current is that times the
sign of the drain-source voltage.

Everything else in the power stage is counted by what it draws from its rail, because a gate's
charge is lost partly in the driver's channels and partly in the gate resistance of the device
it drives, which no saved current shows. A device with its drain or source on PVIN draws from
PVIN against PGND, one on BOOT from BOOT against SW. The boot PMOS, between PVIN and BOOT,
is counted by what it dissipates, since what it passes on is drawn again from BOOT. Devices whose
body sits on AVIN or AGND are left out: their current is the controller's, measured at the AVIN
pin. The decoupling is a capacitor in series with its damping resistor from PVIN to PGND, so the
current of the capacitor's own series resistor times PVIN is the branch's loss.
"""

import argparse
import re
import sys
from pathlib import Path

TOP = "peak_window"
BENCH_INSTANCE = "xdut"
# the IP's pins as the converter benches name them (AGND is the bench's ground)
BENCH_NETS = {"agnd": "0"}
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
# bodies of the AVIN domain, as the bench names them
QUIET_BODIES = ("avin", "0")
# the power stage's blocks
SWITCH_BLOCKS = ("power_switches",)
DRIVER_BLOCKS = ("dead_time_driver", "boot_driver")
PUMP_BLOCK = "current_pump"
# Each switch is an array of unit cells named after it with the cell's number (XMHS1, XMHS2 ...).
SWITCHES = {"xmhs": "hs", "xmls": "ls"}
SWITCH_GATES = ("xdut.hg", "xdut.ng")
# each rail with the net that it is measured against
RAILS = {"pvin": "pgnd", "xdut.boot": "sw"}
GROUPS = ("hs_channel", "ls_channel", "gate_drive", "driver", "boot_supply", "pump", "decoupling")


class BadNetlist(Exception):
    pass


def read_subcircuits(folder):
    """Every .subckt of the ip folder: name -> (ports, lines), with continuation lines joined."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        name, body = None, []
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                body = []
            elif words[0].lower() == ".ends":
                if name is None:
                    raise BadNetlist(f"{path.name}: .ends without .subckt")
                subcircuits[name] = (ports, body)
                name = None
            elif name is not None:
                body.append(words)
    return subcircuits


def instances(body):
    """The X lines of a subcircuit: (instance, nets, subcircuit), parameters dropped."""
    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word.lower() for word in words[1:] if "=" not in word]
        found.append((words[0].lower(), plain[:-1], plain[-1]))
    return found


def top_net(net, top_ports, bench_ports):
    """A net of the top subcircuit as the converter bench names it."""
    if net in top_ports:
        return BENCH_NETS.get(net, bench_ports[top_ports.index(net)])
    return f"{BENCH_INSTANCE}.{net}"


def block_devices(instance, block, nets, subcircuits, top_ports, bench_ports):
    """The MOS and capacitors of one block instance, their nets named as the bench names them."""
    ports, body = subcircuits[block]
    if len(nets) != len(ports):
        raise BadNetlist(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {block}")
    outside = {port: top_net(net, top_ports, bench_ports) for port, net in zip(ports, nets)}

    def resolve(net):
        if net == "0":
            return "0"
        return outside.get(net, f"{BENCH_INSTANCE}.{instance}.{net}")

    found = []
    for name, terminals, model in instances(body):
        if model == "cap_cmim":
            found.append({"name": name, "model": model, "nets": [resolve(net) for net in terminals],
                          "path": f"r.{BENCH_INSTANCE}.{instance}.{name}.r1"})
        elif model in MOS_MODELS:
            if len(terminals) != 4:
                raise BadNetlist(f"{block}.{name}: {len(terminals)} terminals")
            drain, gate, source, bulk = (resolve(net) for net in terminals)
            found.append({"name": name, "model": model, "drain": drain, "source": source, "bulk": bulk,
                          "path": f"n.{BENCH_INSTANCE}.{instance}.{name}.n{model}"})
    return found, resolve


def devices(subcircuits, bench_ports):
    """The loss terms of the power stage: (group, current, positive net, negative net, how)."""
    if TOP not in subcircuits:
        raise BadNetlist(f"no subcircuit {TOP}")
    top_ports, top_body = subcircuits[TOP]
    if len(bench_ports) != len(top_ports):
        raise BadNetlist(f"{len(bench_ports)} bench nets for the {len(top_ports)} pins of {TOP}")
    terms, currents, blocks = [], {}, set()
    for instance, nets, block in instances(top_body):
        if block not in SWITCH_BLOCKS + (PUMP_BLOCK,) + DRIVER_BLOCKS:
            continue
        blocks.add(block)
        found, resolve = block_devices(instance, block, nets, subcircuits, top_ports, bench_ports)
        mos = [device for device in found if device["model"] in MOS_MODELS]
        for device in found:
            if device["model"] == "cap_cmim":
                if block in SWITCH_BLOCKS:
                    terms.append(("decoupling", f"@{device['path']}[i]", device["nets"][0], resolve("pgnd"), "branch"))
                continue
            if block in SWITCH_BLOCKS:
                switch = switch_of(device["name"])
                if switch is None:
                    raise BadNetlist(f"{block}.{device['name']}: a MOS that is neither switch")
                if "sw" not in (device["drain"], device["source"]):
                    raise BadNetlist(f"{device['path']}: a switch that does not reach SW")
                channel = f"@{device['path']}[ids]"
                terms.append((f"{switch}_channel", channel, device["drain"], device["source"], "dissipated"))
                currents.setdefault(switch, {}).setdefault((device["drain"], device["source"]), []).append(channel)
                continue
            if device["bulk"] in QUIET_BODIES:
                continue
            term = rail_term(block, device, mos)
            if term:
                terms.append(term)
    missing = [kind for kind, names in (("switches", SWITCH_BLOCKS), ("driver", DRIVER_BLOCKS), ("pump", (PUMP_BLOCK,)))
               if not blocks & set(names)]
    if missing:
        raise BadNetlist(f"{TOP} places no {', '.join(missing)}")
    for switch in SWITCHES.values():
        if switch not in currents:
            raise BadNetlist(f"no switch for {switch}")
    return terms, {switch: into_sw(cells) for switch, cells in currents.items()}


def switch_of(name):
    """The switch that a MOS of the switch block is a cell of, or None."""
    match = re.fullmatch(r"([a-z]+)[0-9]*", name)
    return SWITCHES.get(match.group(1)) if match else None


def into_sw(cells):
    """The current that the cells of one switch pass into SW, grouped by their drain and source."""
    parts = []
    for (drain, source), channels in cells.items():
        vds = f"({voltage(drain)} - {voltage(source)})"
        sign = "-" if drain == "sw" else ""
        total = channels[0] if len(channels) == 1 else f"({' + '.join(channels)})"
        parts.append(f"{sign}{total}*(2*({vds} ge 0) - 1)")
    return " + ".join(parts)


def rail_term(block, device, mos):
    """The term of a device that draws from a rail, or None for one that does not."""
    channel = f"@{device['path']}[ids]"
    ends = {device["drain"], device["source"]}
    if ends == {"pvin", "xdut.boot"}:
        return ("boot_supply", channel, device["drain"], device["source"], "dissipated")
    for rail, reference in RAILS.items():
        if rail in ends:
            break
    else:
        return None
    if block == PUMP_BLOCK:
        return ("pump", channel, rail, reference, "drawn")
    node = (ends - {rail}).pop()
    # a stage that drives a switch gate directly or through one series device
    beyond = {end for other in mos if node in (other["drain"], other["source"])
              for end in (other["drain"], other["source"])}
    driven = {node} | beyond
    group = "gate_drive" if driven & set(SWITCH_GATES) else "driver"
    return (group, channel, rail, reference, "drawn")


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def deck(terms, currents, generator):
    """The save lines and the let lines of the loss groups."""
    saves, nets = [], set()
    sums = {group: [] for group in GROUPS}
    for group, current, positive, negative, how in terms:
        if current not in saves:
            saves.append(current)
        nets.update(net for net in (positive, negative) if net != "0")
        volts = f"({voltage(positive)} - {voltage(negative)})"
        sums[group].append(f"{current}*abs{volts}" if how == "dissipated" else f"{current}*{volts}")
    header = [f"* loss groups of the power stage, written by {generator} from the ip netlists"]
    save_lines = [f"save {' '.join(saves[index:index + 4])}" for index in range(0, len(saves), 4)]
    ordered = sorted(nets)
    save_lines += [f"save {' '.join(voltage(net) for net in ordered[index:index + 6])}" for index in range(0, len(ordered), 6)]
    # One expression a group, so that a device that the run lacks leaves the group undefined and
    # the waveform file unwritten, rather than a group that is silently short.
    let_lines = [f"let p_{group} = {' + '.join(sums[group]) if sums[group] else '0*time'}" for group in GROUPS]
    let_lines += [f"let i_{switch}_sw = {current}" for switch, current in sorted(currents.items())]
    return header, save_lines, let_lines


def placement(board, subcircuits, name):
    """The bench's nets on the IP's pins, from the board's line or lines that place it.

    The board may place the IP once for each way of grounding AGND (on the board's ground or on a
    bondwire), and those lines must agree on every other pin, because the loss groups take AGND as
    the bench's ground in any case.
    """
    placed = [[word.lower() for word in line.split()] for line in board.splitlines()
              if line.lower().startswith(f"{BENCH_INSTANCE} ")]
    if not placed or any(words[-1] != TOP for words in placed):
        raise BadNetlist(f"{name} places {TOP} as {BENCH_INSTANCE} {len(placed)} times")
    if TOP not in subcircuits:
        raise BadNetlist(f"no subcircuit {TOP}")
    top_ports = subcircuits[TOP][0]
    masked = {tuple("" if port in BENCH_NETS else net for port, net in zip(top_ports, words[1:-1]))
              for words in placed}
    if len(masked) != 1:
        raise BadNetlist(f"{name} places {TOP} as {BENCH_INSTANCE} on different nets")
    return placed[0][1:-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ip", default="ip", help="folder of the block netlists")
    parser.add_argument("--board", default="benches/board.sp", help="the deck that places the IP")
    parser.add_argument("--out", default="benches", help="folder for losses_save.sp and losses_let.sp")
    args = parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits(args.ip)
        bench_ports = placement(Path(args.board).read_text(), subcircuits, args.board)
        terms, currents = devices(subcircuits, bench_ports)
    except (BadNetlist, OSError) as error:
        print(f"power_groups: {error}", file=sys.stderr)
        return 1
    header, save_lines, let_lines = deck(terms, currents, "scripts/power_groups.py")
    out = Path(args.out)
    for name, body in (("losses_save.sp", save_lines), ("losses_let.sp", let_lines)):
        (out / name).write_text("\n".join(header + [".control"] + body + [".endc"]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
