# Icarus co-simulation serves one analysis a run

The whole-circuit decks first run the trim search as a transient at 27 C and 1.2 V and then the measurement as a second transient at the corner's own temperature and supply. With the sequencer's RTL co-simulated through d_cosim in Icarus (`simulation="ivlng"`), the second transient printed "This VVP simulation has already run and can not be reused" twice and "mismatched XSPICE/co-simulator input counts: 2/0" for the sequencer's instance. Icarus's simulation engine, which ivlng loads as a library, starts once per process and cannot be started again, so the sequencer had no logic in the measurement transient and no window could open. The back-end bench, which runs a single transient, did not show it.

The decks now co-simulate the same `rtl/sequencer.sv` through Verilator, whose d_cosim library builds a new model for each transient. `make rtl` builds it with ngspice's `vlnggen` script as `build/rtl/sequencer.so` and checks that the generated port lists keep the order clean, rst and window, done, because vlnggen orders the ports as Verilator declares them and d_cosim maps its vectors by position. Icarus still runs the RTL in the reset test of `logic_bench`. A two-transient deck opened the window at the first clean edge after rst fell and closed it 16 periods later in both transients with the Verilator library (a diagnostic deck, not committed), and the co-simulation test in `tests/` runs the same check.
