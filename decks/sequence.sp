* sequence {{point}}: {{label}}
{{alter}}
reset
tran {{step}} {{stop}} 0 {{step}}
{{finds}}
