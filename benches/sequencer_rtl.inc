* Sequencer RTL model
* Include this in every deck that holds the sequencer, and set xtrtol=7 before
* the first tran. signoff links the compiled RTL into the run folder from this
* path, in a planted copy too, and make rtl builds it.
* The delay and the output bridges' ramps put the window's edges 261 ps
* (rising) and 229 ps (falling) after clean, as the kit flop did in the
* back-end bench at tt. The window closes as the XOR pulse rises, so the runt
* pulse there moves the phase by 0.01 deg for 50 ps of that delay.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=35p
