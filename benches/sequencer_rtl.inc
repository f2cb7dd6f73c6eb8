* Sequencer RTL model
* Include this in every deck that holds the sequencer, and set xtrtol=7 before
* the first analysis. make rtl builds the Verilator library from
* rtl/sequencer.sv. Verilator builds a new model for each analysis, where
* Icarus's engine runs once a process, and the decks run two transients.
* The delay and the output bridges' ramps put the window's edges within about
* 10 ps of the kit flop's in the back-end bench at tt (Q 261 ps rising and
* 229 ps falling after clean). The window closes as the XOR pulse rises, and a
* window 50 ps later at the opening and 80 ps later at the close read the
* phase 0.011 deg higher there.
.model sequencer_rtl d_cosim simulation="$ROOT/build/rtl/sequencer.so" delay=35p
