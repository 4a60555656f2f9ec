kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "slow_hot"

[[spec]]
name = "conversion_gain"
figure = "chain.cg_db"
min = 16
unit = "dB"

[[spec]]
name = "s11"
figure = "lna.s11_db"
max = -8
unit = "dB"

[[spec]]
name = "bb_offset"
figure = "offset.offset_mv"
min = -40
max = 40
unit = "mV"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 1.0
unit = "dB"

[[spec]]
name = "model_conversion_gain"
figure = "model_blocks.cg_db"
min = 16
unit = "dB"
