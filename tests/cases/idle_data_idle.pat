# Reaction-time case: Idle, then alternating data for 1.5 us at 10 Mbit/s, then Idle.
I*8
1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
I*12
