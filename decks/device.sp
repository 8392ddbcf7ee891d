* epav device sigmas: {{title}}
* ---------------------------------------------------------------------------
* device.sp : mismatch variables of one instance per geometry
* ---------------------------------------------------------------------------

.option seed=1
.param epav_gauss={{gauss}}

* models
{{models}}

* geometries
{{geometries}}

xdut 0 0 0 0 epav_geometries

.control
set num_threads=1
set numdgt=15
op
{{vectors}}
.endc
.end
