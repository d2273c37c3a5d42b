# Deliberate test bug: deletes the body ring round the switch quad from a built GDS.
import sys

import klayout.db as db

if len(sys.argv) not in (2, 3):
    sys.exit("usage: no_guard_ring.py GDS [CELL]")
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
name = sys.argv[2] if len(sys.argv) == 3 else f"{top.name}_core"
core = layout.cell(name)
if core is None:
    sys.exit(f"no_guard_ring: {path} has no cell {name}")

rings = [layout.cell(index) for index in core.each_child_cell() if layout.cell(index).name.startswith("rx_ring_p_")]
if len(rings) != 1:
    sys.exit(f"no_guard_ring: expected one p+ ring in {core.name}, found {len(rings)}")

# Clearing a ring cell clears it wherever it is placed, so a shared one is refused.
if rings[0].parent_cells() != 1 or len(list(rings[0].each_parent_inst())) != 1:
    sys.exit(f"no_guard_ring: {rings[0].name} is placed outside {core.name} too")
rings[0].clear_shapes()
layout.write(path)
print(f"no_guard_ring: cleared {rings[0].name} in {path}")
