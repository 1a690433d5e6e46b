# Y is pulled low while A and B are high and floats otherwise; the case exists for its pin
drive = "X1"

[function]
Y = "!(A & B)"
