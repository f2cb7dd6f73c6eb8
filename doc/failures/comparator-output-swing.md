# Comparator last rppd stage cannot drive an inverter

An rppd-loaded NMOS pair fed by a like stage cannot pull its output below about vdd minus the on device's Vgs, because that device's gate sits at vdd and its drain cannot fall below its source. At ss_cold that low level is near 0.55 V, at an inverter's trip point. A mirror-loaded pair on each side now converts the sixth stage's output to rail levels ahead of the inverters.
