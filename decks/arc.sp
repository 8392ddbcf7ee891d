* epav arc deck: {{cell}} sample {{sample}}
* ---------------------------------------------------------------------------
* arc.sp : every arc and table point of one cell sample
* ---------------------------------------------------------------------------

.option seed={{seed}}

* models
{{models}}

* cell
{{netlist}}

.temp {{temperature}}

* supplies
{{supplies}}

* inputs, one PWL each, breakpoints set per point
{{inputs}}

* device under test and loads
xdut {{ports}} {{cell}}
{{loads}}

.control
set num_threads=1
{{points}}
.endc
.end
