* capture {{point}}: {{label}}
{{alter}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{point}}v find v({{output}}) at={{edge}}
meas tran {{point}}a find v({{output}}) at={{degraded}}
meas tran {{point}}e find v({{output}}) at={{settled}}
