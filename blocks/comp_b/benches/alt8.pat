# comp_b delay pattern at 10 Mbit/s: settle in Data_0, then 8 alternating edges (4 rise, 4 fall) that the
# asynchronous sampling clock meets at 8 phases spread over one clock period
0*2
1 0 1 0 1 0 1 0
