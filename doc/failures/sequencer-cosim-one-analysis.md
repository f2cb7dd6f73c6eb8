# Icarus co-simulation serves one analysis a run

Icarus's simulation library runs once in a process. When a deck starts a second analysis, ngspice prints "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 2/0", and the sequencer's outputs stay low. A plain deck with two `tran` lines then hung at no CPU load. A copy of the headroom bench with the sequencer RTL included ran its trim search and then failed this way at its second transient, and signoff took the run as void.

The back-end bench and the reset checks run one analysis each and are not affected. Every whole-circuit deck runs the trim search as one transient and then its own, and the noise and 50 kHz benches run a noise analysis before anything else, so none of them can use this form as it stands. You have these choices.

| Choice | What it takes | Seen on this machine |
|---|---|---|
| Verilator through ngspice's vlnggen | a build step that makes a shared library of the RTL, and `simulation=` naming it | two transients in one deck, each window 16 periods, and no reset at the start needed |
| The search in its own ngspice run | the search and the measurement as separate runs of one bench | not tried |
| XSPICE digital gates in place of the RTL | no co-simulation | earlier runs of the function deck, in the Tool notes, section ngspice |
