* Sequencer RTL model
* Include this in every deck that holds the sequencer, and set xtrtol=7 before
* the first analysis. signoff links the compiled RTL into the run folder from
* this path, in a planted copy too, and make rtl builds it. Icarus runs once a
* process, so a deck that holds the sequencer can run only one analysis.
* The delay and the output bridges' ramps put the window's edges within about
* 10 ps of the kit flop's in the back-end bench at tt (Q 261 ps rising and
* 229 ps falling after clean). The window closes as the XOR pulse rises, and a
* window 50 ps later at the opening and 80 ps later at the close read the
* phase 0.011 deg higher there.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=35p
