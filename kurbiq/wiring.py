"""Wiring capacitance of the nets of an extracted netlist, and what the level above adds to them."""

import argparse
import sys
from pathlib import Path

from .fingers import FingerError, value


class WiringError(ValueError):
    pass


def net_capacitance(text):
    """{net: farads} summed over every capacitor that touches the net, coupling included."""
    total = {}
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        try:
            farads = value(words[3])
        except FingerError as error:
            raise WiringError(f"line {number}: {error}") from None
        for node in words[1:3]:
            total[node] = total.get(node, 0.0) + farads
    if not total:
        raise WiringError("the netlist holds no capacitor")
    return total


def added(whole, net, parts):
    """What a level adds to a net: its capacitance in the flat netlist (whole) less that of the leaf ports
    on it, each part a ({net: farads} of the leaf, port)."""
    tables = [(whole, net)] + list(parts)
    for table, name in tables:
        if name not in table:
            raise WiringError(f"net {name} has no capacitance in the netlist")
    return whole[net] - sum(table[port] for table, port in parts)


# nets of the macro with the leaf ports on each, as biquad.sp wires them
MACRO_NETS = {
    "xfilter_vg1m": ["rbank:bp", "rbank:bp", "rbank:bp", "capbank:vg", "ota:inn"],
    "xfilter_vg1p": ["rbank:bn", "rbank:bn", "rbank:bn", "capbank:vg", "ota:inp"],
    "xfilter_vg2m": ["rbank:bp", "capbank:vg", "capbank:vg", "ota:inn"],
    "xfilter_vg2p": ["rbank:bn", "capbank:vg", "capbank:vg", "ota:inp"],
    "xfilter_o1p": ["rbank:ap", "rbank:ap", "capbank:out", "ota:outp"],
    "xfilter_o1n": ["rbank:an", "rbank:an", "capbank:out", "ota:outn"],
    "outp": ["rbank:an", "capbank:out", "capbank:out", "ota:outp"],
    "outn": ["rbank:ap", "capbank:out", "capbank:out", "ota:outn"],
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", default="build/merged/kurbiq.spice")
    parser.add_argument("--leaves", default="build/merged", help="folder of the leaf cells' netlists")
    args = parser.parse_args(argv)
    try:
        whole = net_capacitance(Path(args.macro).read_text())
        leaves = {}
        for net, ports in MACRO_NETS.items():
            parts = []
            for entry in ports:
                leaf, port = entry.split(":")
                if leaf not in leaves:
                    leaves[leaf] = net_capacitance((Path(args.leaves) / f"{leaf}.spice").read_text())
                parts.append((leaves[leaf], port))
            extra = added(whole, net, parts)
            print(f"{net}: {whole[net] * 1e15:.1f} fF in all, {extra * 1e15:.1f} fF from the top level")
    except (OSError, KeyError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
