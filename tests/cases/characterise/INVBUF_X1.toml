drive = "X1"

[function]
Y = "!A"
Z = "A"
