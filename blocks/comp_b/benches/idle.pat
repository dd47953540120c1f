# comp_b low-power idle: data, then both lines at 0 V; the output must stay at a defined level
1*3 L*6 0*3 L*6
