# Configuration of the datasheet generator's test case

include = "signoff/hazel.limits.toml"

[[spec]]
name    = "offset_sampled"
figure  = "offset.offset_mv"
min     = -10
max     = 10
unit    = "mV"
samples = 3
about   = "Input-referred offset under mismatch"

[[spec]]
name    = "noise_sampled"
figure  = "noise.rms_uv"
max     = 5
unit    = "uV"
samples = 2
about   = "Noise under mismatch"

[[spec]]
name   = "logic_bench"
figure = "logic.failures"
max    = 0
unit   = "count"
corners = ["tt"]
reason = "the RTL has no analog corner"
about  = "Failed checks"
