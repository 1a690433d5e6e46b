# Y is pulled low while A is high and floats otherwise; the case exists for its pin, which needs a jog
drive = "X1"

[function]
Y = "!A"
