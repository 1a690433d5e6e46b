drive = "X1"

[function]
Y1 = "!A"
Y2 = "!B"
