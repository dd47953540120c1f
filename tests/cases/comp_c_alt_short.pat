# comp_c delay/current pattern (CI budget): settle 2 bits in Data_0, then 1 0 1 0 1 0.
# The bus source settles in ~1 ns (10 ohm x 100 pF) and the comparator starts from its operating
# point, so 2 settling bits are enough; the delays are read on the second rising and second falling
# data edges (bits 4 and 5), the current over bits 2..7 (6 bits, one data edge per bit, as the
# 40 Mbit/s alternating row asks).
0*2
1 0 1 0 1 0
