* capacitance {{point}}: {{label}}
{{alter}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{point}}r integ i(v{{input}}) from={{rise_from}} to={{rise_to}}
meas tran {{point}}f integ i(v{{input}}) from={{rise_to}} to={{stop}}
