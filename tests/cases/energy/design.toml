[energy]
charges = { a = 1, b = 0.5 }
