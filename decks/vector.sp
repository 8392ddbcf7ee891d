* vector {{point}}: {{label}}
{{alter}}
reset
op
{{prints}}
