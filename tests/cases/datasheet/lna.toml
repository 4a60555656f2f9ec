kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "slow_hot"

[[spec]]
name = "lna_nf"
figure = "lna.nf_db"
max = 4.5
unit = "dB"

[[spec]]
name = "nf_min"
figure = "noise_measure.nf_min_db"
unit = "dB"
stretch = true
