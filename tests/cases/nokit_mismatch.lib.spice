* ---------------------------------------------------------------------------
* nokit_mismatch.lib.spice : made-up model library for device sigmas
* ---------------------------------------------------------------------------

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include nokit_mismatch_fet.spice
.endl tt
