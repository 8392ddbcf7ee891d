* epav process draw: die {{die}}
* ---------------------------------------------------------------------------
* process.sp : one die's process terms, each read once
* ---------------------------------------------------------------------------

.option seed={{seed}}

* models
{{models}}

* printed parameters
{{parameters}}

* ngspice reads no circuit without an element
rdraw epav_draw 0 1

.control
set num_threads=1
set numdgt=15
{{prints}}
* No analysis is run, and batch mode fails a deck without one, so the
* script quits once the terms are printed.
quit 0
.endc
.end
