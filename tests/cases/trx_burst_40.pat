# transceiver loopback burst, 40 Mbit/s (issue 24): Idle -> Data -> Idle -> Idle_LP -> Data -> Idle,
# 126 bits (3.15 us). Data segments: 36 bits of PRBS7 (x^7+x^6+1, seed 0x7f: bits 16..51 of the first
# segment of prbs7_burst.pat, then bits 0..35 of its second), each starting with Data_0; the decoder
# excuses the first 450 ns (18 bits), so 18 bits of each count, with single bits and runs of 2..4 of
# both values. Idle segments: 18 bits of Idle after Data (450 ns: the idle reaction limit 400 ns + 2
# counted bits), then 10 bits of Idle_LP (250 ns: the lines reach 0 V in < 100 ns), Data straight from
# Idle_LP, and 20 bits of Idle at the end.
I*4
0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1
I*18
L*10
0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1
I*20
