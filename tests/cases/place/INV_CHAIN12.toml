drive = "X1"

[function]
Y = "A"
