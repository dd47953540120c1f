* slice with comparator topology C
* (paths relative to this file; the bench defines .param vdd)
.include "../../comp_c/comp_c.spice"
.include "../../bias/bias.spice"
xdut bp bm rdata ridle vdd 0 slice_c
