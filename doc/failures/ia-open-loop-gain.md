# Instrumentation stage: open-loop gain short of 52 dB

With an input pair of L = 0.75 um and cascodes of L = 0.5 um the stage reached only about 48.6 dB of open-loop gain with its real load.

The input devices' output conductance (about 45 uS at 100 uA, mostly drain-induced barrier lowering in weak inversion) sets the fold node's resistance, and the short NMOS cascodes added little gain of their own.

The input pair moved to 120 um / 1.5 um, the NMOS cascodes to L = 2 um, the PMOS cascodes and common-mode mirrors to L = 1 um, and the common-mode sense resistors to 5 Mohm. The gain is now 50.1 to 51.8 dB over the corners, still slightly below the 52 dB target. A cascode on the input pair is the next step if the gain budget needs it.
