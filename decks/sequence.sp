* sequence {{point}}: {{label}}
{{alter}}
tran {{step}} {{stop}} 0 {{step}}
{{finds}}
