"""Monte Carlo step."""

# Order of the polynomial that is sampled
ORDER = 2

# Largest difference, in the class's unit, between an mc left_out record and the run
RECORD_TOLERANCE = 0.01
