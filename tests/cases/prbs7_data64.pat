# slice supply-current case at 40 Mbit/s: the first segment of tests/cases/prbs7_burst.pat (Idle 24 bits,
# PRBS7 data 64 bits) and 4 Idle bits; benches/prbs.spice averages i(vdd) over bits 24..88 (the data)
I*24
0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
I*4
