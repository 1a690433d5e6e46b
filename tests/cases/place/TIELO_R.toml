drive = "X1"

[function]
Y = "0"
