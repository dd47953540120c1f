# slice reaction-time case at 40 Mbit/s: Idle, 40 alternating data bits (1 us), Idle (0.8 us)
I*24
1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
I*32
