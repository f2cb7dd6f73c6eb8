# Layout script's procedures hid Magic's commands

The first runs of the hand-written comparator pair script placed every device at the same point, 5 nm wide. The script had defined Tcl procedures named units, grid, port and drop, and Magic has commands of those names. The kit's device generator calls units while it draws, so each generated cell came out wrong, and the box that the script read back after placing a cell was in other units. port would also have called itself where the script made its pins.

## Fix

The procedures have names that Magic does not use (on_grid, place, pin_label, join_column, unit_list). A Magic session lists its commands with info commands, which the script's names were checked against.
