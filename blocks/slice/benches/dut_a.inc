* slice with comparator topology A (included by the slice benches; nodes bp bm rdata ridle vdd)
* (paths relative to this file; the bench defines .param vdd)
.include "../../comp_a/comp_a.spice"
.include "../../bias/bias.spice"
xdut bp bm rdata ridle vdd 0 slice_a
