[stage
bits = 10
