# Leaf schematics

Every leaf block is an xschem schematic drawn with wires: devices are placed by function, with the supply at the top, current flowing down and signal flowing left to right, and labels only on ports and on the few nets that leave the sheet or that a bench probes by name. The reason for each size stands beside its device. gvw_hbt_array, gvw_divider, gvw_timer, gvw_rst and gvw_atb are typed out by the scripts beside them (xschem/hbt_array.py, divider_string.py, release_blocks.py and atb_switch.py), which place the devices and route each net as wires. The other four are drawn by hand. galvoltwatch_ret's sheets come the same way: gvw_hbt_array_ret, gvw_divider_ret and gvw_atb_ret from the same scripts (`--variant ret`), gvw_ref_core_ret placed once by a one-off script after galvoltwatch's sheet and kept by hand since, and gvw_startup_ret as a copy of gvw_startup with its own sizes.

`doc/render_schematics.sh` renders each sheet to doc/schematics/CELL.png through xschem's SVG export and rsvg-convert.

| Block | Picture |
|---|---|
| gvw_ref_core | ![gvw_ref_core](schematics/gvw_ref_core.png) |
| gvw_hbt_array | ![gvw_hbt_array](schematics/gvw_hbt_array.png) |
| gvw_ota | ![gvw_ota](schematics/gvw_ota.png) |
| gvw_startup | ![gvw_startup](schematics/gvw_startup.png) |
| gvw_divider | ![gvw_divider](schematics/gvw_divider.png) |
| gvw_cmp | ![gvw_cmp](schematics/gvw_cmp.png) |
| gvw_timer | ![gvw_timer](schematics/gvw_timer.png) |
| gvw_rst | ![gvw_rst](schematics/gvw_rst.png) |
| gvw_atb | ![gvw_atb](schematics/gvw_atb.png) |
| gvw_ref_core_ret | ![gvw_ref_core_ret](schematics/gvw_ref_core_ret.png) |
| gvw_hbt_array_ret | ![gvw_hbt_array_ret](schematics/gvw_hbt_array_ret.png) |
| gvw_startup_ret | ![gvw_startup_ret](schematics/gvw_startup_ret.png) |
| gvw_divider_ret | ![gvw_divider_ret](schematics/gvw_divider_ret.png) |
| gvw_atb_ret | ![gvw_atb_ret](schematics/gvw_atb_ret.png) |

## Netlist match of the redraw

The redraw changed no circuit. `xschem/compare_netlists.sh e740cdc` netlists each block from the schematics of commit e740cdc (the last with label-only sheets) and from the redrawn ones, and netgen compares the two with the kit's setup file. It was run on the redrawn sheets before any later change to a circuit, with this result:

| Block | netgen |
|---|---|
| gvw_ref_core, with gvw_hbt_array | Circuits match uniquely |
| gvw_ota | Circuits match uniquely |
| gvw_startup | Circuits match uniquely |
| gvw_divider | Circuits match uniquely |
| gvw_cmp | Circuits match uniquely |
| gvw_timer | Circuits match uniquely |
| gvw_rst | Circuits match uniquely |
| gvw_atb | Circuits match uniquely |

No property errors were reported. Device names and the names of every port and probed net are the same as before. Nodes inside some series chains (the timer's trip string, the divider's pieces, the reset latch's stacks) now take xschem's own names, which no bench reads.
