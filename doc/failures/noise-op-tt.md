# Noise bench's operating point at tt

In the CI run of the merged circuit (the slowed clean pair, the headroom resize and the smaller input network), the noise bench's operating point at tt failed gmin stepping, true gmin stepping and source stepping, and ngspice fell back to a transient op. That op takes the sources at time zero, where the supply's ramp is at 0 V, so the bench's own check read the supply as 0 V against the corner's 1.2 V and stopped with "the operating point's supply is not the corner's". The input_noise and phase_jitter figures are therefore missing at tt. At ss_cold and ff_hot the op converged and the bench read 0.260 and 0.330 mV rms.

The check did its job: without it the .noise run would have reported the noise of an unpowered circuit. A copy of the run folder with the clean pair's former 5 uA tail and 0.5 uA bleeds, and nothing else changed, reached its op by source stepping and read 288 uV rms at tt (a diagnostic copy, schematic). So the slowed clean pair, whose 1 uA tail and 0.1 uA bleeds leave its latch and mirror nodes at very low currents, is what the op's stepping can no longer pass at tt. A copy with 50 gmin steps and 500 op iterations instead fell back to a transient op as well, and its stage gain then read wrong.

Next, give the op a start that it can reach, for example `.nodeset` on the clean pair's and the rail converters' inner nodes from a transient at balance, or take the noise bench's operating point from the end of a short transient with `.ic` as the headroom bench takes its devices' state.
