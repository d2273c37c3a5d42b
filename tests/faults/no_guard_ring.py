# Deliberate test bug: deletes the body ring round the switch quad from a built GDS.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
core = layout.cell(f"{top.name}_core")
if core is None:
    sys.exit(f"no_guard_ring: {path} has no cell {top.name}_core")

rings = [layout.cell(index) for index in core.each_child_cell() if layout.cell(index).name.startswith("rx_ring_p_")]
if len(rings) != 1:
    sys.exit(f"no_guard_ring: expected one p+ ring in {core.name}, found {len(rings)}")
rings[0].clear_shapes()
layout.write(path)
print(f"no_guard_ring: cleared {rings[0].name} in {path}")
