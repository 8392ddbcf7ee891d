* vector {{point}}: {{label}}
{{alter}}
op
{{prints}}
