* ---------------------------------------------------------------------------
* nokit_mismatch_fet.spice : made-up FETs with mismatch terms
* ---------------------------------------------------------------------------

.option scale=1.0u

* a mismatch term times a length factor
.subckt nokit_fet d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {2e-3*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
mnokit_fet d g s b nokit_model l = {l} w = {w}
+ delvto = {swx_vth*(0.5/l+1)}
.model nokit_model nmos level = 54 version = 4.5
.ends nokit_fet

* a mismatch term that AGAUSS cannot move
.subckt nokit_flat d g s b mult=1
.param l = 1 w = 1
mnokit_flat d g s b nokit_flat_model l = {l} w = {w}
+ delvto = {0*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
.model nokit_flat_model nmos level = 54 version = 4.5
.ends nokit_flat
