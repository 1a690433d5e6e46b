# Y3 is pulled low while C is high and floats otherwise
drive = "X1"

[function]
Y1 = "!A"
Y2 = "!B"
Y3 = "!C"
