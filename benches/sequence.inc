* Measurement sequence
* Shared by the function and phase decks after the harness. Window 1 takes
* the reference (sel high) from 7 to 23 us, window 2 the XOR pulses from 25 to
* 41 us and window 3, which only phase_small runs, from 43 to 59 us. Each
* opens at the first rising sense crossing after rst falls. The reader is
* connected to vint while rst is still high and takes each window's start
* after rst falls, and its end 0.7 us after the window closes.
vrst rst_level 0 pwl(0 1 6.25u 1 6.251u 0 23.8u 0 23.801u 1 24.8u 1 24.801u 0 41.8u 0 41.801u 1 42.8u 1 42.801u 0)
vsel sel_level 0 pwl(0 1 23.85u 1 23.851u 0)
vread read_level 0 pwl(0 0 5.6u 0 5.601u 1 6.9u 1 6.901u 0 23.1u 0 23.101u 1 23.7u 1 23.701u 0
+ 24.4u 0 24.401u 1 24.9u 1 24.901u 0 41.1u 0 41.101u 1 41.7u 1 41.701u 0
+ 42.4u 0 42.401u 1 42.9u 1 42.901u 0 59.1u 0 59.101u 1 59.7u 1 59.701u 0)
