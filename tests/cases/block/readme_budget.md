# kv_presc64_79

A stand-in for the block README, with a placeholder budget.

MC arrival budget: 0.350 ns
