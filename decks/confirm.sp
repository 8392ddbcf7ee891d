* confirm {{point}}: {{label}}
{{alter}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{point}}v find v({{output}}) at={{edge}}
meas tran {{point}}c when v({{output}})={{level}} td={{edge}} {{direction}}={{which}}
meas tran {{point}}e find v({{output}}) at={{settled}}
