# Sequencer's compiled RTL out of the cell's reach

The sequencer's cell first held its own d_cosim model, with the compiled RTL at `$ROOT/build/rtl/sequencer.vvp`. signoff replaces `$ROOT` only in decks and in the files that a deck includes, not in a cell's schematic, so the run folder's copy of the cell still read `$ROOT`. ngspice lowercases the strings of a `.model` line, sim_args included, and the run stopped with "$root/build/rtl/sequencer.vvp: Unable to open input file". A path with capitals fails in the same way.

A path relative to the run folder, six folders up from `build/signoff/NAME/spec/BENCH/RUN`, worked under `signoff sim` and `signoff run`. It failed under the planted faults. A fault's project is a copy in `/var/tmp/signoff-*/`, but its run folders stay in the real project's `build/signoff/NAME/faults/FAULT/run/spec/BENCH/RUN`, and the clean comparison runs there too, so no relative path reaches the copy's compiled file.

For a d_cosim path under `$ROOT` in a deck, signoff links the file into the run folder as `./cosimN` and rewrites the path, and in a planted copy the link points into the copy. So the model now sits in the benches' sequencer RTL include, which every deck that holds the sequencer includes, and the cell names the model without defining it. A deck that leaves the include out stops with a missing model, and a missing compiled file stops the run too, so neither passes silently.

The decks now take the RTL as a Verilator library through `simulation=` (the note Icarus co-simulation serves one analysis a run). For that key signoff replaces `$ROOT` with the project's absolute root and makes no link, so a planted copy's decks load the real project's library. That is harmless for the faults planted here: the gain fault touches no deck that holds the sequencer, and the RTL fault is judged by the reset test, which compiles the copy's RTL in Icarus. The `simulation=` string keeps its capitals, so a root with capitals works (a diagnostic deck with the library under a folder named with capitals).
