* Two-instance pair of a one-device cell, for the finger merge
.subckt pair a b vss
xu a b vss cell
xs b a vss cell
.ends pair
.subckt cell in out vss
xm1 out in mid vss sg13_lv_nmos w=2u l=0.5u ng=2
xm2 mid in vss vss sg13_lv_nmos w=1u l=1u
.ends cell
