* epav ring deck: {{cell}} {{count}} stages, {{condition}} sample {{sample}}
* ---------------------------------------------------------------------------
* ring.sp : a ring oscillator of one inverting cell
* ---------------------------------------------------------------------------

.option seed={{seed}}

* models
{{models}}

* cell
{{netlist}}

.temp {{temperature}}

* supplies
{{supplies}}

* side inputs at their sensitising levels
{{inputs}}

* stages, the last driving the first
{{stages}}

* start from alternate levels; the odd stage count leaves one node in conflict
.ic {{start}}

.control
set num_threads=1
set numdgt=15
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
