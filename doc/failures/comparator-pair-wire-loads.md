# Comparator pair's layout loads stage 1 with about 0.2 pF

The first drawing of the comparator pair placed the devices of both channels side by side in each row, and carried every net on a Metal3 track to a Metal4 spine in a column left of all rows. Magic's extraction gave each stage-1 output (o1p, o1n) 290 to 390 fF of wiring, against the 8 fF that the schematic had estimated, and the two channels differed by up to 100 fF. On that netlist the comparator_delay bench read 1.344 ns at tt against the row's 1.1 ns (signoff sim comparator_delay at tt, extracted, first drawing).

The layout now puts the unknown channel in the left half of each row and the sense channel mirrored in the right half, centres every row on one axis, splits the trim array into two rows, gives each net a spine near its stubs and mirrors the sense channel's spines and tracks. The stage-1 outputs and inputs take the tracks nearest their row, with two free tracks on each side. The outputs now carry 153 to 197 fF and the inputs 33 to 43 fF.

That is still 20 to 25 times the estimate, because each output joins 95 fingers spread over three rows about 300 um wide, and the bench still misses: the comparator_delay row reads 1.3 ns at tt on the extracted pair, where the schematic read 0.17 ns. Vss shield tracks on both sides of each output were tried and added about 170 fF each, and were removed. The stage-1 load, or a denser trim array with shared diffusions, must change to meet the row; that is a change of the circuit and stays open.

Because the extracted pair misses a row that the schematic meets, the whole-circuit configuration keeps simulating the schematic with its estimates, and the pair's layout key stays out of it. The pair's own configuration judges the drawing meanwhile. Redrawn for the resized comparator (the rail converters' second mirror, the slower clean pair's 0.38 pF capacitors), the pair passes DRC after the PMOS row's well was carried below the devices' own wells, whose lower edges had left two notches under 0.62 um (NW.b), and LVS matched at once.

A short hand-written script replaced this drawing, and its channels read at most 1 ps apart with every coupling capacitor kept (the note Hand-drawn pair's stage-1 outputs carried 56 fF, and DR29 and DR30 in the design review).
