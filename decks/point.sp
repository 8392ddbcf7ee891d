* point {{point}}: {{label}}
{{alter}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{point}}d trig v({{input}}) val={{input_level}} td={{edge}} {{input_edge}}=1 targ v({{output}}) val={{output_level}} td={{edge}} {{output_edge}}=1
meas tran {{point}}s trig v({{output}}) val={{slew_from}} td={{edge}} {{output_edge}}=1 targ v({{output}}) val={{slew_to}} td={{edge}} {{output_edge}}=1
meas tran {{point}}v find v({{output}}) at={{edge}}
