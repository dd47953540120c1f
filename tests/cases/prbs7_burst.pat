# PRBS7 burst (x^7+x^6+1, seed 0x7f), made by flow/bus/make-pattern.tcl
# Idle -> Data (64 bits) -> Idle -> low-power Idle -> Data (63 bits) -> Idle (24-bit Idle segments)
I*24
0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
I*24
L*24
0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
I*24
