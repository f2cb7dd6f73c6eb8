# Integrator phase offset from a kicked mirror gate

With ideal 54 ns and 500 ns pulses the integrator alone read 19.45 deg for 19.4 at ss_cold, and the error was the same in the middle of the window, so it came from each pulse. The steering edges kick the mirror gate through the range cells' overlap capacitance, and the 70 kohm diode restores it only after tens of ns, which lies inside an XOR pulse but not a reference pulse. A 0.6 pF cap_cmim from the mirror gate to vdd halves the error. Decoupling the cascode gate as well helped with ideal drive but moved the whole back end to -0.15 deg at ss_cold with the sequencer's skewed gated and gatedb edges, so it was left out.
