"""Each block's share of the quiescent current: the front end's blocks put at the top level with their supply pins on ngspice's probes."""

import os
import re
import sys
from pathlib import Path

from suitag.measure import CARRIER, MeasureError, read_waves
from suitag.model import Runner

SUPPLIES = ("VRECT", "VDD")


def core_blocks(top):
    """The instance lines of afe_core, with the names of the blocks' subcircuits."""
    text = Path(top).read_text()
    match = re.search(r"^\.subckt afe_core .*?$(.*?)^\.ends afe_core", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"{top}: no afe_core")
    lines = [line.split("*")[0].strip() for line in match.group(1).split("\n")]
    return [" ".join("0" if word == "VSS" else word for word in line.split()) for line in lines if line[:1] in ("X", "x")]


def probes(lines):
    """A probe on each supply pin of each block, skipping wire loads; the probe's vector is INSTANCE:PORT#branch."""
    found = []
    for line in lines:
        words = line.split()
        if words[-1].startswith("cparasitic") or "c=" in words[-1]:
            continue
        for supply in SUPPLIES:
            if supply in words[1:-1]:
                found.append((words[0].lower(), supply, words[1:-1].index(supply) + 1))
    if not found:
        raise MeasureError("no block has a supply pin")
    return found


def shares(waves, found):
    """Each block's share of VRECT's current, averaged over the last 20 carrier periods: what flows into its
    VRECT and VDD pins, so the regulator's is what it takes from VRECT less what it gives the rail."""
    time = waves["time"]
    window = time >= time[-1] - 20 / CARRIER
    if window.sum() < 100:
        raise MeasureError("fewer than 100 points in the last 20 carrier periods")
    share = {}
    for instance, supply, _ in found:
        name = f"{instance}:{supply.lower()}#branch"
        if name not in waves:
            raise MeasureError(f"no probe vector {name}")
        share[instance] = share.get(instance, 0.0) + float(waves[name][window].mean())
    if "rect_bias" not in waves:
        raise MeasureError("no vector of the rectifier's replica and sink bias")
    share["xrect"] = float(waves["rect_bias"][window].mean())
    return share


def main(argv=None):
    root = Path.cwd()
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"quiescent: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        lines = core_blocks(root / "top" / "rfid_afe.spice")
        found = probes(lines)
        runner = Runner(root, folder, header, netlist)
        extra = "\n".join(lines) + "\n" + "\n".join(f".probe I({instance},{pin})" for instance, _, pin in found)
        run_folder, _ = runner.run("blocks", runner.deck("quiescent_blocks", extra=extra), ["blocks.dat"])
        waves = read_waves(run_folder / "blocks.dat")
        share = shares(waves, found)
    except (MeasureError, OSError) as error:
        print(f"quiescent: {error}", file=sys.stderr)
        return 2
    for instance, value in share.items():
        print(f"{instance.removeprefix('x')}_ua = {value * 1e6:.4g}")
    print(f"total_ua = {sum(share.values()) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
