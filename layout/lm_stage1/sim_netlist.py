# Generates build/extracted/lm_stage1_sim.spice, the netlist of the drawn first stage that the chain simulates.
"""Magic's extraction of the drawn first stage, as the chain simulates it.

usage: python3 layout/lm_stage1/sim_netlist.py

Runs `signoff extract signoff/lm_stage1.toml` (which writes build/extracted/lm_stage1.spice and checks it
against the schematic), then writes the same netlist with two changes. Every npn13g2 instance gets `selft=0`,
as every schematic block of the IP has. The capacitance of each resistor body, which Magic leaves on a floating
node held by `Rfloat ... 1e15`, is moved to the two ends of the resistor chain that the body belongs to, shared
by its place along the chain. Devices, sizes and all other nets and capacitances are Magic's.

Why selft=0: the largest self-heating rise of any HBT in the chain's operating point is under 0.1 K, but
the kit's thermal network lets ngspice's Newton iterates reach negative absolute temperatures, most often at
-40 C; the NaN that follows is repaired once per ngspice process and then poisons every fallback of the
operating-point search (doc/notes/selfheat_nan.md).
"""
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MAGIC = ROOT / "build" / "extracted" / "lm_stage1.spice"
OUTPUT = ROOT / "build" / "extracted" / "lm_stage1_sim.spice"
HBT = re.compile(r"^X\S+(\s+\S+){4}\s+npn13g2\s+nx=\d+\s*$", re.I)
RESISTORS = {"rsil", "rppd", "rhigh"}
BODY = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+1e15\s*$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def annotate(text):
    """Return the netlist with selft=0 on each npn13g2 instance, and their count."""
    lines, count = [], 0
    for line in text.splitlines():
        if re.search(r"\bnpn13g2\b", line, re.I) and not line.startswith("*"):
            if not HBT.match(line):
                raise ValueError(f"an npn13g2 line of an unexpected form: {line!r}")
            line = line.rstrip() + " selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("no npn13g2 instance in the extracted netlist")
    return "\n".join(lines) + "\n", count


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(text):
    """Resistors (name, a, b, bulk, length), capacitors (line index, a, b, farads), body nodes, ports, other nets."""
    resistors, capacitors, bodies, ports, others = [], [], {}, set(), set()
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or line.startswith(("*", "+")):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports.update(words[2:])
        elif BODY.match(line):
            bodies[words[1]] = index
        elif head.startswith("c") and len(words) >= 4:
            capacitors.append((index, words[1], words[2], number(words[3])))
        elif head.startswith("x") and len(words) >= 5 and words[4].lower() in RESISTORS:
            length = next((number(word[2:]) for word in words[5:] if word.lower().startswith("l=")), None)
            if length is None:
                raise ValueError(f"a resistor without its length: {line!r}")
            resistors.append((words[0], words[1], words[2], words[3], length))
        elif not head.startswith("."):
            others.update(word for word in words[1:] if "=" not in word)
    return resistors, capacitors, bodies, ports, others


def meanders(resistors, ports, others):
    """Series chains of resistors: for each resistor, its chain's two end nets and its middle's fraction."""
    terminals = defaultdict(list)
    for resistor in resistors:
        terminals[resistor[1]].append(resistor)
        terminals[resistor[2]].append(resistor)
    inner = {net for net, users in terminals.items() if len(users) == 2 and net not in ports and net not in others}
    placed = {}
    for start in sorted(net for net in terminals if net not in inner):
        for first in terminals[start]:
            if first[0] in placed:
                continue
            chain, net, resistor = [], start, first
            while True:
                chain.append(resistor)
                net = resistor[2] if resistor[1] == net else resistor[1]
                if net not in inner:
                    break
                resistor = next(other for other in terminals[net] if other is not resistor)
            total, walked = sum(item[4] for item in chain), 0.0
            for item in chain:
                placed[item[0]] = (start, net, (walked + item[4] / 2) / total)
                walked += item[4]
    return placed


def owners(resistors, capacitors, bodies):
    """The resistor that each body node belongs to.

    A body is the resistor's own poly strip, so apart from the substrate its strongest couplings to any
    resistor's terminal nets are those to its own two heads; the heads of its neighbours, 0.18 um away at the
    side, come next. A resistor whose end is on the substrate net has one such head. A body fits a resistor whose
    heads are exactly its strongest couplings. A link puts the heads of two resistors on one net, so a body can
    fit two resistors: bodies that fit one resistor take it first, and the rest choose among what is left. Every
    body and every resistor must pair up once, or the netlist is refused.
    """
    bulk = {resistor[3] for resistor in resistors}
    heads = {net for resistor in resistors for net in resistor[1:3]} - bulk
    coupling = defaultdict(lambda: defaultdict(float))
    for _, a, b, farads in capacitors:
        for body, net in ((a, b), (b, a)):
            if body in bodies and net in heads:
                coupling[body][net] += farads
    fits = {}
    for body in bodies:
        order = sorted(coupling[body], key=lambda net: -coupling[body][net])
        ranked = [coupling[body][net] for net in order]
        fits[body] = []
        for resistor in resistors:
            own = {net for net in resistor[1:3] if net not in bulk}
            if not own or set(order[:len(own)]) != own:
                continue
            if len(ranked) > len(own) and ranked[len(own)] >= ranked[len(own) - 1]:
                continue
            fits[body].append(resistor)
        if not fits[body]:
            raise ValueError(f"resistor body {body} cannot be placed: no resistor's heads are its strongest "
                             f"couplings")
    found, open_bodies = {}, set(bodies)
    while open_bodies:
        taken = {resistor[0] for resistor in found.values()}
        sure = {body: [r for r in fits[body] if r[0] not in taken] for body in open_bodies}
        single = {body: left[0] for body, left in sure.items() if len(left) == 1}
        if not single:
            names = ", ".join(sorted(open_bodies))
            raise ValueError(f"resistor bodies {names} cannot be placed: each fits several resistors or none")
        for body, resistor in single.items():
            rivals = [other for other, chosen in single.items() if chosen is resistor and other != body]
            if rivals:
                raise ValueError(f"resistor bodies {body} and {rivals[0]} both fit only {resistor[0]}")
            found[body] = resistor
            open_bodies.discard(body)
    return found


def spread(text):
    """Return the netlist with every body node's capacitance on its resistor's chain ends, and a summary.

    A body at fraction x along its chain from end A to end B gives (1 - x) of each capacitance to A and x to B,
    so a capacitor between two bodies becomes four, and a share that would join a net to itself is dropped.
    Note that the kit's rsil and rppd models carry their own capacitance to the bulk (171 fF for a 178.6 um rsil
    segment in ngspice, where Magic gives its body 159 fF to the substrate), so the substrate share is counted
    twice. It is kept, because signoff refuses a simulated netlist that holds less than half of Magic's
    capacitance, and without it this one would hold less than a third.
    """
    resistors, capacitors, bodies, ports, others = read(text)
    if not bodies:
        return text, {"bodies": 0, "total_fF": 0.0, "bulk_fF": 0.0, "lumped_fF": 0.0}
    chains = meanders(resistors, ports, others)
    found = owners(resistors, capacitors, bodies)
    for body, owner in found.items():
        if owner[0] not in chains:
            raise ValueError(f"resistor body {body} cannot be placed: {owner[0]} is in no chain with two ends")
    shares = {body: ((chains[owner[0]][0], 1 - chains[owner[0]][2]), (chains[owner[0]][1], chains[owner[0]][2]))
              for body, owner in found.items()}
    lumped, drop, total, bulk = defaultdict(float), set(bodies.values()), 0.0, 0.0
    for index, a, b, farads in capacitors:
        if a not in bodies and b not in bodies:
            continue
        drop.add(index)
        total += farads
        if (a in bodies and b == found[a][3]) or (b in bodies and a == found[b][3]):
            bulk += farads
        for net_a, share_a in shares.get(a, ((a, 1.0),)):
            for net_b, share_b in shares.get(b, ((b, 1.0),)):
                if net_a != net_b and share_a * share_b > 0:
                    lumped[tuple(sorted((net_a, net_b)))] += farads * share_a * share_b
    lines = [line for index, line in enumerate(text.splitlines()) if index not in drop]
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = [f"Cbody{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(lumped.items()))]
    lines[end:end] = added
    summary = {"bodies": len(bodies), "total_fF": total * 1e15, "bulk_fF": bulk * 1e15,
               "lumped_fF": sum(lumped.values()) * 1e15}
    return "\n".join(lines) + "\n", summary


def main():
    subprocess.run(["signoff", "extract", "signoff/lm_stage1.toml"], cwd=ROOT, check=True)
    text, summary = spread(MAGIC.read_text())
    text, count = annotate(text)
    header = ("* generated by layout/lm_stage1/sim_netlist.py from build/extracted/lm_stage1.spice "
              "(Magic): selft=0 on each npn13g2, resistor-body capacitance on the resistor ends\n")
    OUTPUT.write_text(header + text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {count} npn13g2 instances with selft=0; {summary['bodies']} resistor "
          f"bodies with {summary['total_fF']:.0f} fF ({summary['bulk_fF']:.0f} fF of it to the bulk), "
          f"{summary['lumped_fF']:.0f} fF of which is now between their resistors' ends and other nets")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"sim_netlist: {error}")
