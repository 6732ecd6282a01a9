#!/usr/bin/env python3
"""Loop bench at signoff's corner, with its margins: the figures of the loop rows.

The model and THD commands run the same deck at the same corner for the model's
bandwidths, so under one sign-off run it is simulated once and kept (model_params.py,
SHARED RUNS). The run lies in $SIGNOFF_DIR/loop, or in its half_step folder. The deck
puts the top's own wiring beside the blocks, and the command checks those loads against
signoff's extraction of the whole top.
"""

import os
import sys

import model_params
import symmetry
import top_loads


# the top's wiring loads and wire list, from make layout
LOADS = os.path.join(model_params.ROOT, "build", "layout", "top_loads.spice")
WIRES = os.path.join(model_params.ROOT, "build", "layout", "zarbiq_wires.tsv")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        figures, limit = model_params.deck_and_scripts("benches/loop.sp", os.path.join(folder, "loop"),
                                                       ["op_distance_mv"], ["loop_margin.py", "cm_loop_margin.py"])
        gaps, worst = top_loads.wiring_gap(os.environ.get("SIGNOFF_NETLIST", ""), LOADS, top_loads.read_wires(WIRES))
    except (model_params.ParameterError, top_loads.LoadError, symmetry.NetlistError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    model_params.print_figures(figures, limit)
    for net, gap in gaps.items():
        print(f"{net}: {gap:+.2f}% of the whole top's extraction outside the blocks' and the wiring loads", file=sys.stderr)
    print(f"wiring_gap_pct = {worst:.4g}")
    model_params.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
