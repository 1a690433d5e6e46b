drive = "X1"
