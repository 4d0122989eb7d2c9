* ROTAC steps_trim4
.include "header.spice"
vsource vsource 0 pwl(0 0.1 2e-8 0.1 2.1e-8)
.tran 0.2n 2.1e-8
.end
