kind = "analog"
kit = "ihp-sg13g2"
bogus_key = 1
