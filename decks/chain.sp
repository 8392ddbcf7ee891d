* epav chain deck: {{cell}} depth {{depth}} sample {{sample}}
* ---------------------------------------------------------------------------
* chain.sp : a chain of one cell through its data arc
* ---------------------------------------------------------------------------

.option seed={{seed}}

* models
{{models}}

* cell
{{netlist}}

.temp {{temperature}}

* supplies
{{supplies}}

* ramp into the driver copy, side inputs at their sensitising levels
{{inputs}}

* driver copy, counted stages, load copy
{{stages}}

* printed parameters
{{parameters}}

.control
set num_threads=1
set numdgt=15
{{prints}}
{{transients}}
.endc
.end
