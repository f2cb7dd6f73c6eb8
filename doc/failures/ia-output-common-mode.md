# Instrumentation stage: output common mode off cm_ia

With the top sources at 10 x pbias the output common mode sat 53 mV above cm_ia at tt and 69 mV above it at ff_hot once the real bias block replaced the stand-in.

The bias block's pbias diode carries about 11.7 uA rather than 10 uA, because its NMOS sink sees a larger Vds than the reference diode. The common-mode error pair sets its share of the top current directly, so an imbalance of 15 uA needs about 50 mV at its input.

The top sources are now 9 x pbias, so the error pair sits near balance with the real bias. The output common mode is within 13 mV of cm_ia at every corner. A local PMOS reference derived from nbias would remove the dependence on the bias block's pbias current.
