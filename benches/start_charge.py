import re
import sys
from pathlib import Path

from measure import MeasureError

CORE = "xdut.xint1.xcore"
# core ports as the deck names them
PORTS = {"xdut.out1p": "outp", "xdut.out1n": "outn", "xdut.xint1.cmctl": "cmctl"}


def started_nets(deck):
    """Nets of the drawn core that the deck's .ic lines start at the start level."""
    text = re.sub(r"\n\+", " ", deck)
    lines = [line for line in text.splitlines() if line.lower().startswith(".ic")]
    if not lines:
        raise MeasureError("the deck has no .ic line")
    nets = set()
    for name in re.findall(r"v\(([^)]+)\)", " ".join(lines).lower()):
        if name.startswith(CORE + "."):
            nets.add(name[len(CORE) + 1:])
        elif name in PORTS:
            nets.add(PORTS[name])
    return nets


def inner_nodes(netlist, nets):
    """Inner node of every cap_cmim of the netlist whose plus plate is on one of the nets.

    The kit's cap_cmim puts 55 mohm in series with its plus plate. With uic that inner node
    starts at 0 V unless it is named, and a plate started elsewhere then charges it within
    femtoseconds, which stops the solver at the first time point.
    """
    if not re.search(r"(?im)^\.subckt\s", netlist):
        raise MeasureError("no subcircuit in the netlist")
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "cap_cmim" and words[1].lower() in nets:
            found.append(f"{CORE}.{words[0].lower()}.1")
    return found


def main(netlist_path, deck_path, target):
    netlist, deck = Path(netlist_path), Path(deck_path)
    for path in (netlist, deck):
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    nodes = inner_nodes(netlist.read_text(), started_nets(deck.read_text()))
    if not nodes:
        raise MeasureError(f"{netlist}: no coupling or integrating capacitor on a started net")
    Path(target).write_text("".join(f".ic v({node})={{start_level}}\n" for node in nodes))
    print(f"{target}: {len(nodes)} capacitor plates")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m benches.start_charge NETLIST DECK TARGET")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"start_charge: {error}")
