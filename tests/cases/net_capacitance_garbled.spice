* A capacitor whose value cannot be read
C1 a vss tenf
