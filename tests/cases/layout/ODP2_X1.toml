# Y is pulled high while A and B are low and floats otherwise; the case exists for its pin
drive = "X1"

[function]
Y = "!(A | B)"
