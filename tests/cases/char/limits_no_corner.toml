kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "kv_tspc_dff_1_fmax"
figure = "rate_kv_tspc_dff_1.fmax_ghz"
min = 2.5
unit = "GHz"
corners = ["slow_1p08V_125C"]
