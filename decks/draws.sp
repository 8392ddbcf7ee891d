* epav draws: {{geometry}} deck {{deck}}
* ---------------------------------------------------------------------------
* draws.sp : printed mismatch draws of one device geometry
* ---------------------------------------------------------------------------

.option seed={{seed}}

* models
{{models}}

* devices, every terminal grounded
{{devices}}

.control
set num_threads=1
{{prints}}
* No analysis is run, and batch mode fails a deck without one, so the
* script quits once the draws are printed.
quit 0
.endc
.end
