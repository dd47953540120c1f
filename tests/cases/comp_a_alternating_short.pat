# comp_a delay and current benches: alternating data, a shorter form of tests/cases/alternating.pat
# (0*4 then 1 0 1 0 1 0 1 0). The benches start from the DC operating point in Data_0, so two
# settling bits are enough. delay: the second rising (bit 4) and falling (bit 5) edges are measured,
# each after one full period of alternation as in the long pattern; the last bit gives the falling
# edge a whole bit to resolve. current: averaged over bits 3..6 (0 1 0 1, two full periods).
0*2
1 0 1 0 1
