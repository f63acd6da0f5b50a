* ------------------------------------------------------------------
* kit.lib.spice -- small library for the model card reader
* ------------------------------------------------------------------

.lib tt
.param corner_factor=1
.include kit_parameters.spice
.include "kit_models.spice"
.endl tt

.lib gone
.include kit_absent.spice
.endl gone
