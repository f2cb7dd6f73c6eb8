# Integrator range current spread with narrow mirrors

The first range current came from nbias through a 0.4 um NMOS and from a 12 um PMOS diode into 0.3 um unit cells. Vref at code 20 then spread from 0.29 V at ss_cold to 0.70 V at ff_hot, because the narrow-width threshold shift of both mirrors moves with the corner. The unit now comes from a stack of ten 1.6 um nbias mirrors into a 20 um PMOS diode, with cells of at least 1.7 um width, and Vref stays between 0.34 and 0.50 V at every corner and code.
