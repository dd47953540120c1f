# comp_b delay pattern: settle in Data_0, then 16 alternating edges (8 rise, 8 fall) so that the
# asynchronous sampling clock meets the edges at 16 different phases
0*2
1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
