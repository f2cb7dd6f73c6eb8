# Integrator range bits above their weight

With the least bit built as a stack of two 1.7u cells and the other bits as single 2u to 16u cells, Vref depended on the code. At ss_cold it read 0.168 V at code 1 and 0.188 V at code 4, and bit 1 ran 18% above its weight at every corner, because the narrow-width shift differs from one cell width to the next. The used range of vint then had to allow for the worst code. Every bit is now built from copies of the least bit's stack, and Vref stays within 0.4% of its value at code 1 at ss_cold and tt, and within 2.2% at ff_hot, over codes 1 to 20.
