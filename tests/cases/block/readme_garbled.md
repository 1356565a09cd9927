# kv_presc64_79

MC arrival budget: 0.35ns
