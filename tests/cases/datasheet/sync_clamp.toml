include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "clamp_ota"
layout = "build/gds/clamp_ota.gds"

[[cell]]
name = "clamp_cmfb"
layout = "build/gds/clamp_cmfb.gds"

[[bench]]
name = "tip"
deck = "benches/tip.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "droop"
deck = "benches/droop.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[bench]]
name = "model"
command = "python3 -m clamp.model_bench"
