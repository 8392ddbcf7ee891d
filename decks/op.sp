* epav operating points: {{cell}}
* ---------------------------------------------------------------------------
* op.sp : output levels over every input vector
* ---------------------------------------------------------------------------

.option seed={{seed}}

* models
{{models}}

* cell
{{netlist}}

.temp {{temperature}}

* supplies
{{supplies}}

* inputs
{{inputs}}

xdut {{ports}} {{cell}}

.control
set num_threads=1
{{vectors}}
.endc
.end
