# slice reaction-time case at 10 Mbit/s: Idle, 16 alternating data bits (1.6 us), Idle (1.2 us)
I*6
1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
I*12
