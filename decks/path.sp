* epav path deck: {{name}} {{count}} stages, sample {{sample}}
* ---------------------------------------------------------------------------
* path.sp : a timed path of mixed cells
* ---------------------------------------------------------------------------

.option seed={{seed}}

* models
{{models}}

* cells
{{netlists}}

.temp {{temperature}}

* supplies
{{supplies}}

* launch, and each stage's side inputs at their sensitising levels
{{inputs}}

* stages and one load copy
{{stages}}

.control
set num_threads=1
set numdgt=15
{{prints}}
{{transients}}
.endc
.end
