* relaxed {{point}}: {{label}}
{{alter}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{point}}d trig v({{reference}}) val={{reference_level}} td={{edge}} {{reference_edge}}=1 targ v({{output}}) val={{output_level}} td={{edge}} {{output_edge}}=1
meas tran {{point}}v find v({{output}}) at={{edge}}
meas tran {{point}}e find v({{output}}) at={{settled}}
