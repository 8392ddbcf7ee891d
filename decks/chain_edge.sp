{{alter}}tran {{step}} {{stop}} 0 {{step}}
meas tran {{prefix}}d trig v({{first}}) val={{input_level}} td={{edge}} {{input_edge}}=1 targ v({{last}}) val={{output_level}} td={{edge}} {{output_edge}}=1
meas tran {{prefix}}w when v({{last}})={{output_level}} td={{edge}} {{output_edge}}=1
meas tran {{prefix}}i trig v({{first}}) val={{input_from}} td={{edge}} {{input_edge}}=1 targ v({{first}}) val={{input_to}} td={{edge}} {{input_edge}}=1
meas tran {{prefix}}s trig v({{last}}) val={{output_from}} td={{edge}} {{output_edge}}=1 targ v({{last}}) val={{output_to}} td={{edge}} {{output_edge}}=1
meas tran {{prefix}}v find v({{last}}) at={{edge}}
