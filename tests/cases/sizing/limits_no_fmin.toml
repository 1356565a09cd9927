kind = "cells"

[[spec]]
name = "made_up_fmax"
figure = "rate_made_up.fmax_ghz"
min = 2.5
