# transceiver loopback burst, 10 Mbit/s (issue 24): Idle -> Data -> Idle -> Idle_LP -> Data -> Idle,
# 54 bits. Data segments: 16 bits of PRBS7 (x^7+x^6+1, seed 0x7f: bits 16..31 of the first segment of
# prbs7_burst.pat, then bits 0..15 of its second), each starting with Data_0 as a FlexRay TSS does; the
# decoder excuses the first 450 ns (4.5 bits, the activity reaction limit), so 11 bits of each segment
# count, with single bits and runs of 2, 3 and 4 of both values. Idle segments: 6 bits (600 ns, the idle
# reaction limit 400 ns + 2 counted bits), Idle -> Idle_LP after 6 bits of Idle, 5 bits of Idle_LP (the
# lines reach 0 V in < 100 ns), then Data straight from Idle_LP.
I*5
0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
I*6
L*5
0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
I*6
