# ==============================================================================
#  decks.py  ·  staggered copies against serial transients
# ==============================================================================
# Writes one deck of N copies of dnand2_kp_4, each with its A edge 50 ps later
# than the last, that runs TRANSIENTS transients, so that the time per
# transient and the set-up time of the copies can be told apart. Run from the
# repository root after make extract:
#   python3 reports/staggered-copies/decks.py build/staggered
#   cd build/staggered && for deck in *.sp; do /usr/bin/time -f "$deck %e s" ngspice -b $deck; done

import os
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
MODELS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
NETLIST = ROOT / "build" / "extracted" / "dnand2_kp_4.spice"
CASES   = [(1, 0), (1, 1), (1, 4), (16, 0), (16, 1), (16, 4)]   # copies, transients


def deck(copies: int, transients: int) -> str:
    lines = ["* staggered copies of dnand2_kp_4", f".lib {MODELS} tt", f".include {NETLIST}",
             ".temp 25", ".options rshunt=1e12", "vpwr vpwr 0 1.8",
             "vclk clk 0 pwl(0 0 0.3n 0 0.35n 1.8 2n 1.8 2.1n 0)", "vb b 0 1.8"]
    for copy in range(copies):
        start = 1.0 + 0.05 * copy
        lines += [f"va{copy} a{copy} 0 pwl(0 0 {start:.2f}n 0 {start + 0.1:.2f}n 1.8)",
                  f"x{copy} a{copy} b clk 0 0 vpwr vpwr y{copy} dnand2_kp_4",
                  f"c{copy} y{copy} 0 120f"]
    lines += [".control", "set noaskquit"]
    lines += (["op"] if transients == 0 else
              ["tran 1p 4n 0 5p", "destroy all"] * (transients - 1) + ["tran 1p 4n 0 5p"])
    return "\n".join(lines + ["quit 0", ".endc", ".end"]) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for copies, transients in CASES:
        (folder / f"copies{copies}_transients{transients}.sp").write_text(deck(copies, transients))
