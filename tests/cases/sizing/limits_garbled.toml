kind = "cells"

[[spec]]
name = "made_up_fmax"
figure = "rate_made_up.fmax_ghz"
min = "fast"

[[spec]]
name = "made_up_fmin"
figure = "rate_made_up.fmin_mhz"
max = 10
