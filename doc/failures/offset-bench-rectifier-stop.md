# Offset bench stopped at slow crossings with the rectifiers in place

The first transient offset bench loaded each stage with its rectifier, as in the macro. With a 2 mV triangle of 2 us period at the channel input, which crosses at 16 uV/ns at the comparator input, ngspice stopped with a too small time step ("trouble with node ibias") at the unknown comparator's first crossing, while the main path's last stage was halfway through its swing and before u had moved. The same deck without the rectifiers ran through, and so did the 10 mV triangle of 4 us period (40 uV/ns at the comparator) with them. The coupling network keeps the rectifiers' load on the stage from the comparator's threshold, so the offset benches now leave them out and load u, ub, s and sb with 20 fF for the gates that they drive. In operation the slowest crossing (20 mV at 50 kHz) is 25 uV/ns at the comparator input, so the 50 kHz whole-circuit run is where the rectifiers' kickback at a crossing has to be watched.
