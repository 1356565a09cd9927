# kv_presc64_79

The MC arrival budget is 0.350 ns.
