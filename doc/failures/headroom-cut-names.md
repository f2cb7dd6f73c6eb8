# Headroom row read the wrong devices

The headroom bench printed `show all` and took the least Vds − Vdsat over every conducting device whose gate was not near a rail. ngspice cuts each name in that table to 21 characters (`n.xdut.xcomparators.x`, for example), so the script could not tell a tail source from a latch device, and the row read -244.5 mV at tt from the clean path's cross-coupled PMOS, the rail-output mirrors and the limiting stages' on devices, which leave saturation by design. The bench now includes a generated list that shows each MOS device alone under its full name and with a role that the generator derives from the circuits. The script judges bias diodes, mirrors, cascodes, the first two stages of each chain of pairs and single amplifying devices, and fails on a judged device that does not conduct. The first version of the role rule called the pbias reference diode a rail output, because pbias also feeds the clean path's output bleed. A diode now counts as a rail output only when every device that it gates is one.
