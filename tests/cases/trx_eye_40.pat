# transceiver bus eye, 40 Mbit/s (issue 24): Idle, 64 bits of PRBS7 (x^7+x^6+1, seed 0x7f: the first
# data segment of prbs7_burst.pat), Idle. The eye is folded while TxEN is low (sending).
I*4
0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
I*4
