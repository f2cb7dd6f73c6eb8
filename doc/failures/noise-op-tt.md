# Noise bench's operating point at tt

In the CI run of the merged circuit (the slowed clean pair, the headroom resize and the smaller input network), the noise bench's operating point at tt failed gmin stepping, true gmin stepping and source stepping, and ngspice fell back to a transient op. That op takes the sources at time zero, where the supply's ramp is at 0 V, so the bench's own check read the supply as 0 V against the corner's 1.2 V and stopped with "the operating point's supply is not the corner's". The input_noise and phase_jitter figures are therefore missing at tt. At ss_cold and ff_hot the op converged and the bench read 0.260 and 0.330 mV rms.

The check did its job: without it the .noise run would have reported the noise of an unpowered circuit. The cause of the op's failure is not found yet. The whole circuit holds latches (the clean pair, the kit's flops) whose op has more than one solution, and the slower clean pair and the rail converters' second mirror changed it at tt only.

Next, give the op a start that it can reach, for example `.nodeset` on the clean pair's and the rail converters' inner nodes from a transient at balance, or take the noise bench's operating point from the end of a short transient with `.ic` as the headroom bench takes its devices' state.
