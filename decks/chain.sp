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
tran {{step}} {{stop}} 0 {{step}}
meas tran d trig v({{first}}) val={{input_level}} td={{edge}} {{input_edge}}=1 targ v({{last}}) val={{output_level}} td={{edge}} {{output_edge}}=1
meas tran w when v({{last}})={{output_level}} td={{edge}} {{output_edge}}=1
meas tran i trig v({{first}}) val={{input_from}} td={{edge}} {{input_edge}}=1 targ v({{first}}) val={{input_to}} td={{edge}} {{input_edge}}=1
meas tran s trig v({{last}}) val={{output_from}} td={{edge}} {{output_edge}}=1 targ v({{last}}) val={{output_to}} td={{edge}} {{output_edge}}=1
meas tran v find v({{last}}) at={{edge}}
.endc
.end
