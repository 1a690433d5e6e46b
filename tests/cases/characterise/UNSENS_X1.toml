drive = "X1"

[function]
Y = "!A | !A & B"
