# YN is pulled low while A or B is high and YP high while A or C is low; each floats otherwise
drive = "X1"

[function]
YN = "!(A | B)"
YP = "!(A & C)"
