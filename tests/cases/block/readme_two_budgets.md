# kv_presc64_79

MC arrival budget: 0.350 ns
MC arrival budget: 0.400 ns
