* epav capacitance cross-check: {{cell}} pin {{pin}}
* ---------------------------------------------------------------------------
* rc_pin.sp : step through a resistor into a pin or a capacitor
* ---------------------------------------------------------------------------

{{models}}

{{netlist}}

.temp {{temperature}}

{{supplies}}

* side inputs
{{sides}}

* step through the resistor
vstep drive 0 pwl(0 {{from}} 100p {{from}} 101p {{to}})
rseries drive {{pin}} {{resistance}}
{{load}}

.control
set num_threads=1
tran 1p {{stop}}
meas tran t90 trig v(drive) val={{half}} {{edge}}=1 targ v({{pin}}) val={{level}} {{edge}}=1
.endc
.end
