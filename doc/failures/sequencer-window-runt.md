# Back-end phase moved by the co-simulated window's delay

The first co-simulated sequencer, with a 100 ps d_cosim delay and 80 ps output ramps, read 19.4153 deg in the back-end bench at tt, against 19.4045 deg with the kit-cell sequencer (schematic, `signoff sim benches/long.toml back_end --corner tt`). That is 0.011 deg apart, where both forms should agree within 0.005 deg.

Nodes saved around the window's edges show the cause. clean is a copy of s, so x rises 30 to 50 ps after clean, and each window opens and closes while the first XOR pulse of its period rises. At the opening the window cuts the start of a wide pulse. At the close the gating nand lets a runt through, which the steering nors partly pass. The kit flop's Q rose 261 ps and fell 229 ps after clean, and the bridges put the window 50 ps later at the opening and 80 ps later at the close. The longer runt at the close added the charge. So the window's delay does enter the reading in this bench, although its two edges are alike.

The sequencer RTL model's delay is now 35 ps, and the output bridges ramp in 100 ps rising and 40 ps falling, which puts the window's edges within about 10 ps of the kit flop's at tt. The bench then reads 19.4047 deg at tt, 0.0002 deg from the kit cells, 19.4275 deg at ss_cold against 19.4260, and 19.3998 deg at ff_hot against 19.3999. The bridges' delays do not follow the corner as a flop's clock-to-Q does, which is why ss_cold agrees less well, so keep the logic's delay in mind wherever a window edge meets a pulse edge.
