"""Start-up of the whole IP at a crossing of the specification's ranges outside the sign-off corners."""
import os
import sys
from pathlib import Path

from sasir import kit, measure, post, smallsignal

CROSSINGS = {"slow": "ss_1v08_125", "fast": "ff_1v32_m40"}


def run(which):
    corner = CROSSINGS[which]
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/crossing_{which}")).resolve()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise RuntimeError("SIGNOFF_NETLIST is not set: run this bench through signoff")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    deck = smallsignal.expand(smallsignal.ROOT / "bench/startup.sp", header, netlist)
    smallsignal.simulate(deck, folder, "startup")
    figures = post.startup(measure.read_wrdata(folder / "startup.dat"))
    return {"code": figures["code"], "settle_us": figures["settle_us"], "vtune_v": figures["vtune_v"],
            "ready_us": figures["ready_us"]}


def main(argv):
    if len(argv) != 2 or argv[1] not in CROSSINGS:
        print(f"usage: python3 -m sasir.crossing {{{','.join(CROSSINGS)}}}", file=sys.stderr)
        return 2
    for name, value in run(argv[1]).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
