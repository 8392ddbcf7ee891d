* glitch {{point}}: {{label}}
{{alter}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{point}}v find v({{output}}) at={{edge}}
meas tran {{point}}x {{extreme}} v({{output}}) from={{edge}} to={{settled}}
meas tran {{point}}e find v({{output}}) at={{settled}}
