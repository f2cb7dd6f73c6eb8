# Follower input leaking into the integral

The first vint follower had an 8u/2u PMOS input pair. Its gate current raised the integrator_hold figure at ff_hot from 10.5 pA to 22.6 pA, because the follower's input sits on the integrating capacitor and the hold row counts every current into it. A 4u/1u pair leaks a quarter as much and the row reads 11.6 pA. The shorter pair's higher threshold costs nothing here, since the follower still tracks to about 0.45 V at ss_cold against a used range that ends at 0.35 V.
