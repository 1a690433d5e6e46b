drive = "X1"

[function]
Y = "1"
