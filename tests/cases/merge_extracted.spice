* Extracted pair: xm1 of xu in two fingers, one drawn the other way round
.subckt pair a b vss
X0 b a xu_mid vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=1u l=0.5u
X1 xu_mid a b vss sg13_lv_nmos ad=4p pd=7u as=8p ps=9u w=1u l=0.5u
X2 xu_mid a vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
X3 a b xs_mid vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u
X4 xs_mid b vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u
C0 a b 0.02f
.ends pair
