.lib tt
.param corner_factor=1
.include "fets.spice"
.endl tt

.lib garbled
.include "garbled.spice"
.endl garbled

.lib missing
.include "absent.spice"
.endl missing
