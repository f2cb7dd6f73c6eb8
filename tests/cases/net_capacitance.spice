* Capacitors around two nets, with a continuation line
.subckt pair a b vss
C1 a vss 10f
C2 a b 5f
C3 b vss
+ 2.5e-15
C4 vss a 0.5p
R1 a b 1k
.ends pair
