# comp_b delay and current benches (delay.spice, xcheck_wave.spice): alternating data, 16 edges
# (8 rising, 8 falling) after 2 settling bits of Data_0 (the benches start from the DC operating point
# in Data_0, as comp_a's short pattern). The sampling clock is asynchronous to the data (period
# tbit/(n + 1/16)): edge k meets it at phase k/16, so each direction is sampled at 8 phases 1/8 of a
# period (0.39 ns) apart (issue 18: the former 8 edges gave 4 phases per direction, 0.78 ns apart, and
# missed the worst pairing by up to ~0.9 ns).
0*2
1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
