# Sign buffers drove the comparator outputs

The first whole-circuit search read every trim code as low, and the transient stopped with a too small timestep near the comparator edges. The sign buffers and the bench's load inverters were written with the input first, but the kit cells take the output first (X A VDD VSS). Each buffer then fought a comparator output, so u sat at 0.83 V and cmp_u at 60 mV, and done was driven from two sides. The instances now follow the cells' port order.
