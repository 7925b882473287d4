"""Rewrite the saved nets and the well-current loop of the pump's block benches.

usage: python3 -m letdown.bench_saves BENCH [BENCH ...]

It writes those sections of benches/blocks/pump.sp, pump_low.sp and pump_startup.sp (the clamp
benches save all nets and are written by hand).

Each bench keeps, between its "* SAVED NETS" line and its .control line, a .save of every net
that a rated kit device touches (for the margin readout), its own ".save i(...)" lines, and the
junction currents of each VIN-domain PMOS of the pump and clamp whose well is on the bench's VIN.
Inside .control, the loop that starts at "let i_well = -1" takes the largest of those currents.
This module writes both from the cells, so that they follow the cells after a change.
"""
import sys
import tempfile
from pathlib import Path

from letdown import nets as nets_module
from letdown import ratings

ROOT = Path(__file__).resolve().parent.parent
# the thick-oxide PMOS as ratings names its model, and its device inside the kit subcircuit
PMOS = "pfet_g5v0d10v5"
PMOS_DEVICE = f"msky130_fd_pr__{PMOS}"
VIN_NETS = ("vgate", "vmain", "vpump_vin")


def devices(lines):
    """The flattened kit devices of the bench's circuit, without its saves and control."""
    start = next(i for i, line in enumerate(lines) if line.startswith("* SAVED NETS"))
    control = next(i for i, line in enumerate(lines) if line.startswith(".control"))
    body = "\n".join(lines[:start] + lines[control:]).replace("{root}", str(ROOT))
    with tempfile.NamedTemporaryFile("w", suffix=".sp", delete=False) as handle:
        handle.write(body)
        path = Path(handle.name)
    try:
        return ratings.flatten(path), start, control
    finally:
        path.unlink()


def rewrite(text):
    lines = text.splitlines()
    found, start, control = devices(lines)
    nets = sorted({n for d in found for n in d.nets if n != "0"})
    header = ("* SAVED NETS\n"
              "* every net of a rated device, for the margin readout; this section and the i_well loop\n"
              "* are written by python3 -m letdown.bench_saves from the cells\n")
    saves = nets_module.save_lines(nets, header=header).splitlines()
    saves += [line for line in lines[start:control] if line.startswith(".save i(")]
    wells = [d.name for d in found
             if d.model == PMOS and d.nets[3] in VIN_NETS
             and d.name.startswith(("xclamp.", "xpump."))]
    for name in wells:
        saves.append(f".save @m.{name}.{PMOS_DEVICE}[ibd] @m.{name}.{PMOS_DEVICE}[ibs]")
    saves.append("")
    loop = ["let i_well = -1"]
    for k in range(0, len(wells), 6):
        loop.append("foreach device " + " ".join(wells[k:k + 6]))
        for junction in ("ibd", "ibs"):
            loop += [f"  let i_junction = vecmax(@m.{{$device}}.{PMOS_DEVICE}[{junction}])",
                     "  if i_junction > i_well", "    let i_well = i_junction", "  end"]
        loop.append("end")
    rest = lines[control:]
    first = next(i for i, line in enumerate(rest) if line.startswith("let i_well = -1"))
    last = first + 1
    while rest[last].startswith(("foreach", "  ", "end")):
        last += 1
    rest = rest[:first] + loop + rest[last:]
    return "\n".join(lines[:start] + saves + rest) + "\n"


def main(argv):
    if len(argv) < 2:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    for name in argv[1:]:
        path = Path(name)
        path.write_text(rewrite(path.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
