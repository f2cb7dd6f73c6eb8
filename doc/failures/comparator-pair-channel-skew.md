# Comparator pair's channels switched up to 2.4 ns apart

With the same 80 mV input on both channels, the first symmetric drawing of the pair switched the sense channel 2.4 ns after the unknown one (channel_delay bench at tt, extracted), where the schematic reads 0 ps. A bench run with every coupling capacitor between two signal nets moved to vss read 0.09 ns, and one with only the trim array's gate, source and step nets so moved read 0.1 ns at the stage-1 outputs, so the skew came from coupling between the trim array's wires, which the two channels met in different orders. An earlier form of the bench also showed the sense output chattering once at its edge, when its own late stages coupled 4 fF into its stage-1 outputs through parallel spines.

The sense channel's tracks and spines now mirror the unknown channel's, every spine keeps a free column beside it (two beside a stage-1 net's), the stage-1 tracks alternate their order from row to row, and the matched arrays' fingers stand 1.0 um apart instead of 0.4 um. The row reads 184 ps at tt but 865 ps at ss_cold and 353 ps at ff_hot, against 278 ps (signoff run of the pair's configuration, extracted), so it stays open. A free track between all tracks of the matched rows, which added 39 um of height, read 711 ps at ss_cold and 220 ps at tt and was not kept. Stacking each matched zone's tracks as the unknown channel's nets, the shared ones and the sense channel's in reverse read 585 ps at ss_cold and 355 ps at tt, and swapping the channels in every other block of the arrays read 1085 ps and 833 ps. Neither was kept. The trim array's wires need an order that both channels meet alike, for example each channel's nets in a zone of its own.

A short hand-written script replaced this drawing, and its channels read at most 1 ps apart with every coupling capacitor kept (the note Hand-drawn pair's stage-1 outputs carried 56 fF, and DR29 and DR30 in the design review).
