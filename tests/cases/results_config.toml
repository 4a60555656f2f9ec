kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "slow_hot"

[[spec]]
name = "gain"
figure = "chain.cg_db"
min = 16
unit = "dB"

[[spec]]
name = "noise"
figure = "lna.nf_db"
max = 4.5
unit = "dB"
